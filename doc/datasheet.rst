Aurlock datasheet
=================

Aurlock is a regulated 2x charge pump for an auxiliary rail on IHP SG13G2. It turns a 1.45 to 1.65 V supply into
2.50 V for loads up to 1 mA and switches at 20 MHz. The P-channel switch MP is regulated in current mode, and its
driver carries an anti-deadlock block that injects a short mirrored current pulse into the driver latch on every
clock edge, so the latch flips on every edge while its standing tail current stays at 4 uA. Every core device is
sg13_hv. The flying capacitor and the output capacitor are cap_cmim parts outside the core.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VIN
     - supply
     - 1.45 to 1.65 V supply of the core and of the doubler
   * - VSS
     - supply
     - ground
   * - VOUT
     - output
     - regulated 2.50 V output, with COUT to VSS
   * - CFT
     - analog
     - top plate of the flying capacitor CF
   * - CFB
     - analog
     - bottom plate of CF
   * - CLK
     - input
     - 20 MHz clock, 0 to VIN
   * - VREF
     - input
     - 1.2 V reference
   * - IBIAS
     - input
     - 10 uA bias current into the core

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply VIN
     - 1.45 to 1.65 V
   * - Temperature
     - -40 to 125 C
   * - Load current
     - 0 to 1 mA
   * - Clock
     - 20 MHz, 50 % duty cycle, edges of 1 ns, source impedance 500 Ohm in the benches
   * - Reference
     - 1.2 V through 10 kOhm
   * - Bias
     - 10 uA
   * - CF
     - 300 pF cap_cmim (447 um by 447 um), with up to 1.3 pF from CFB to substrate
   * - COUT
     - 1 nF cap_cmim (816.5 um by 816.5 um)
   * - Start-up
     - VIN ramped from 0 V to its level in 1 us, with VREF and IBIAS applied before VIN rises

The corners of sign-off are typical (tt, 1.5 V, 27 C), slow and cold (ss_cold, 1.45 V, -40 C, resistors and
capacitors at their worst case) and fast and hot (ff_hot, 1.65 V, 125 C, resistors and capacitors at their best
case).

Slower supply ramps (5 us and longer), and VREF or IBIAS applied after VIN, fail at the slow corner with 1 mA:
the pump does not start, and its output stays at 0.81 V. This was run with 5 and 20 us ramps, with IBIAS
applied from 1.5 to 2 us and with VREF and IBIAS applied from 2 to 3 us, on the circuit of commit 8126ae9 with
schematic blocks and the extracted driver.

Performance
-----------

.. include:: datasheet_rows.rst

Model
-----

The model (Model document) takes its parameters from block simulations at each corner and closes the
regulation loop on them. The table compares it with the transistors. The model's figures and the transistor
ripple and output at 1 mA come from the model bench of the CI run of 2026-12-24 (commit 75a62f2), whose
transistor run is the whole pump on schematic transistors with the extracted driver. signoff sim of the same
bench at commit 72d9379 gave the same figures. The figures with no load and the rejection on transistors come
from the dcload and psrr benches of the CI run of 2026-12-24 (commit 80bfc4c), on the same netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Output at 1 mA, model (V)
     - 2.4984
     - 2.5019
     - 2.4920
   * - Output at 1 mA, transistors (V)
     - 2.4985
     - 2.5021
     - 2.4920
   * - Output with no load, model (V)
     - 2.4988
     - 2.5022
     - 2.4927
   * - Output with no load, transistors (V)
     - 2.4988
     - 2.5022
     - 2.4946
   * - Ripple at 1 mA, model (mV)
     - 36.53
     - 34.36
     - 38.83
   * - Ripple at 1 mA, transistors (mV)
     - 36.86
     - 34.96
     - 39.18
   * - Ripple error of the model (%)
     - 0.89
     - 1.72
     - 0.89
   * - Largest output error with half the ripple, model (mV)
     - 19.8
     - 19.1
     - 27.4
   * - Rejection at 100 kHz and 1 mA, model (dB)
     - 18.6
     - 9.6
     - 26.2
   * - Rejection at 100 kHz and 1 mA, transistors (dB)
     - 30.3
     - 13.3
     - 45.0
   * - Output noise estimate, 10 Hz to 10 MHz at 1 mA, model (uV rms)
     - 376
     - 145
     - 296

The model meets the transistors' ripple within 2 % at every corner, against the 20 % that the specification
allows, and their output within 2 mV. Its rejection is 4 to 19 dB below the transistors', so use it as a
conservative figure. The likely causes, MP treated as a resistor and the path linearised with CKB held high,
are given in the Model document. The noise is an estimate
from .noise of the divider, amplifier, V-to-I and on-level path, shaped by the loop. ngspice has no periodic
noise analysis, so the switches' noise and its folding by the clock are not in it.

Typical curves
--------------

The curves below come from the CI run of 2026-12-25 (commit 8126ae9), on schematic transistors with the P-channel driver
extracted from its layout, except where a caption names another run. They were drawn by ``tools/plots.py``
from that run's waveforms and figures.

.. figure:: plots/vout_load.png

   Output against load at the three corners, the cycle mean with the ripple band from the lowest to the highest
   instantaneous output (dcload bench).

.. figure:: plots/efficiency.png

   Efficiency against load, counting the power of the supply, bias and clock sources (dcload bench).

.. figure:: plots/rejection.png

   Rejection of a 20 mV supply tone against its frequency. The lines are the model at 1 mA, from the model
   bench's parameters in the CI run of commit 75a62f2. The points are the psrr bench on
   transistors: 100 kHz at every corner and load of that same CI run of commit 75a62f2 (this plot was not
   redrawn from the run named above, because the model sweep that draws its lines was not rerun with it;
   that run's 100 kHz figures are in the table of locked rows), and 300 kHz and 1 MHz at tt with 1 mA from
   signoff sim of the psrr bench on the netlists of commit 80bfc4c (26.2 and 21.5 dB, the 1 MHz run over two
   tone periods).

.. figure:: plots/load_step.png

   Output during the 0.1 to 1 mA load step and back, with 10 ns edges (loadstep bench).

.. figure:: plots/startup.png

   Start-up from zero with 1 mA, the supply ramped in 1 us, with the precharge switch and the soft start
   (startup bench, its 200 counted cycles from the end of the ramp).

.. figure:: plots/pgate_edges.png

   P-switch gate edges in one cycle at tt with 1 mA, with the 10 and 90 % levels of the swing (dcload bench).

.. figure:: pdrv_layout.png

   The drawn P-channel driver with its anti-deadlock block, 274.6 by 114.3 um (layout/pdrv.py, picture by
   layout/picture.py).

Open items
----------

These rows are not met, and stand in the project's pending list with their reasons and recorded attempts. The
figures are from schematic transistors with the extracted driver, in the CI run of 2026-12-25 (commit 8126ae9),
except the load step at ss, 1.45 V and 125 C, a point added to sign-off after that run, whose figure is from signoff
sim of the loadstep bench there on the same devices (commit 9f3bf64).

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Limit
   * - Rejection of a 100 kHz supply tone
     - 12.81 dB at ss_cold with 1 mA
     - 20 dB
   * - Load-step deviation, load falling from 1 to 0.1 mA at ss, 1.45 V, 125 C
     - 9.72 %
     - 5 %
   * - Dead times from MP off to MN on and from MN off to MP on
     - 4.05 and 5.85 ns at ss_cold
     - 1 to 3 ns
   * - Dead times with no load at ff_hot
     - no figure, because the pump skips every MP pulse in the window
     - 1 to 3 ns, and at least 0 from MC off to MP on

The start-up rows (output peak, largest device voltage, lowest output after the first crossing of the target)
are met at every corner and load since the soft start went in.
The 40 MHz and 26 dB stretch rows are missed as well and gate nothing. The row that holds the extracted driver
alone to no missed cycle passes at every corner but stays open, because the other blocks of its testbench are
not drawn.
