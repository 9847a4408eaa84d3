Core bias point
===============

The Colpitts pair is biased at the current density of minimum NFmin of its CE-CB cascode at
62 GHz, following the design method of the Toronto thesis (Millimetre-Wave Voltage Controlled
Oscillators, sections 4.3.1 and 4.5).

``make nfmin`` runs ``design/nfmin.sp`` at the typical corner, 25 C. The cascode is two npn13G2
of Nx 8. At each bias point the source impedance is searched over a grid (20 to 190 ohm, -20 to
+130 ohm of reactance) and the least noise figure from ``.noise`` is kept. The figure
``doc/figures/nfmin.png`` is made by the same target.

.. list-table:: NFmin at 62 GHz, schematic, typical, 25 C (make nfmin)
   :header-rows: 1

   * - Ic, Nx 8 (mA)
     - Jc (mA/um2 of drawn emitter)
     - NFmin (dB)
   * - 1.04
     - 2.1
     - 5.00
   * - 3.41
     - 6.8
     - 2.85
   * - 5.45
     - 10.8
     - 2.64
   * - 6.68
     - 13.3
     - 2.60
   * - 8.04
     - 16.0
     - 2.59
   * - 9.52
     - 18.9
     - 2.59
   * - 11.12
     - 22.1
     - 2.62
   * - 12.81
     - 25.4
     - 2.66

The minimum is 2.59 dB at about 16 mA/um2 (1.0 mA per emitter of 0.07 x 0.9 um), and the curve
stays within 0.05 dB of it from 13 to 22 mA/um2. We chose Nx 6 for each core transistor, so the
tail currents of code 0 to code 7 (6.2 to 8.4 mA a side at vtune 0.6 V, typical) put the pair at
16 to 22 mA/um2, on the flat bottom of the curve. The grid step limits the located minimum to
about 0.02 dB.
