from . import measure, netlist
from .sim import DUT, ROOT, ROUTES, Corner, control, run_bench
from .tester import STEP

VOLTS_CASES = ((0, 0.0), (0, 1.2), (7, 0.0), (7, 1.2))  # band code, vtune, all at current code 7
CORE_PAIR = ("xdut.xcore.xq1", "xdut.xcore.xq2")


def volts():
    corner = Corner()
    devices = netlist.macro_devices(corner.netlist, [ROOT / "circuits/nincol.spice", ROOT / ROUTES], DUT)
    nodes = sorted({node for _, _, terminals in devices for node in terminals.values() if node != netlist.GROUND})
    vectors = [f"v({node})" for node in nodes]
    worst = {"lv": (None, None), "hbt": (None, None), "vbc": (None, None)}
    for band, vtune in VOLTS_CASES:
        name = f"volts_band{band}_vtune{vtune:g}"
        line = ("xbench vcc iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon bp bn vt harness "
                f"band={band} cur=7 ten=20p")
        body = "\n".join([line, f"vvt vt 0 {vtune}", control(f".tran {STEP} 3n 0 {STEP}", vectors, name)])
        wave = corner.run(name, corner.deck(f"device voltages from the enable edge, band {band}, vtune {vtune}", body),
                          vectors)
        waveforms = {node: wave[f"v({node})"] for node in nodes}
        lv_max, lv_device, vce_max, vce_device = measure.max_pair_voltage(waveforms, devices)
        vbc_max, vbc_device = measure.max_forward_vbc(waveforms, devices, CORE_PAIR)
        print(f"band {band}, vtune {vtune:.1f} V: sg13_lv {lv_max:.4f} V at {lv_device[0]} {lv_device[1]}, "
              f"npn13G2 Vce {vce_max:.4f} V at {vce_device}, core Vbc {vbc_max:.4f} V at {vbc_device}")
        if worst["lv"][0] is None or lv_max > worst["lv"][0]:
            worst["lv"] = (lv_max, lv_device)
        if worst["hbt"][0] is None or vce_max > worst["hbt"][0]:
            worst["hbt"] = (vce_max, vce_device)
        if worst["vbc"][0] is None or vbc_max > worst["vbc"][0]:
            worst["vbc"] = (vbc_max, vbc_device)
    print(f"lv_max_v = {worst['lv'][0]:.4f}")
    print(f"vce_max_v = {worst['hbt'][0]:.4f}")
    print(f"vbc_max_v = {worst['vbc'][0]:.4f}")


if __name__ == "__main__":
    run_bench("volts", volts)
