from . import measure
from .sim import Corner, control, run_bench
from .tester import STEP, bench_line


def frequency_at(corner, name, header, band, cur, vtune):
    body = "\n".join([bench_line(band, cur), f"vvt vt 0 {vtune}",
                      control(f".tran {STEP} 0.8n 0 {STEP}", ["v(bp)", "v(bn)"], name)])
    wave = corner.run(name, corner.deck(f"{name}, band {band}, current code {cur}", body, header), ["v(bp)", "v(bn)"])
    return measure.frequency(wave["time"], wave["v(bp)"] - wave["v(bn)"], t_from=0.4e-9)


def pushing():
    corner = Corner()
    step = 0.09
    low = frequency_at(corner, "pushing_low", corner.header_at(vdd=corner.vdd - step), 4, 7, 0.6)
    high = frequency_at(corner, "pushing_high", corner.header_at(vdd=corner.vdd + step), 4, 7, 0.6)
    print(f"f_low_supply_ghz = {low / 1e9:.4f}")
    print(f"f_high_supply_ghz = {high / 1e9:.4f}")
    print(f"ghz_per_v = {abs(measure.pushing(corner.vdd - step, low, corner.vdd + step, high)) / 1e9:.4f}")


if __name__ == "__main__":
    run_bench("pushing", pushing)
