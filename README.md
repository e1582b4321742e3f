# Aurlock

Aurlock is a regulated 2x charge pump for an auxiliary rail on IHP SG13G2. It turns a 1.45 to 1.65 V supply into
2.50 V for loads up to 1 mA, switching at 20 MHz. Regulation acts in current mode on the P-channel switch, whose
driver carries an anti-deadlock block: on every clock edge it injects a short mirrored current pulse into the
driver latch's discharge node, so the latch flips on every edge while its standing tail current stays at 4 uA.
Every core device is sg13_hv. The flying capacitor (300 pF) and the output capacitor (1 nF) are cap_cmim outside
the core.

```
              VREF, REL --> sstart (soft start)
                      |VRS                        VIN            VIN
                      |                            |              |
  VOUT --> fbdiv --FB--> ea --EAO--> vi --IERR--> pdrv --PG--> MP
                                                   ^ CKB         |
                                                   |            CFB ===CF 300p=== CFT
  CLK --> clkgen --CKA--> ndrv --NG--------------- | --------> MN |                |  |
          ^  |                                     |            VSS     VIN -- MC     MO -- VOUT
          |  +--CKB----------------------------- --+                        GC     GO
          |  +--CKA, CKB--> lsout (VOUT domain) --GC, GO --------------------------+
          +-- MPON, NG, GC, GO for break-before-make
  IBIAS --> bias --> every tail                               VOUT --> COUT 1n, load
```

The circuit, its phases and the driver are described in the Architecture document in doc/. The Design review
document there gives the review's findings and the rows that cover them, and Design failures the failures met on
the way.

## Results

Worst point of each row in the CI run of 2026-12-25 (commit 8126ae9). The figures were simulated on: schematic with the extracted driver; extracted driver alone; model.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Output after start-up from zero, 1 mA load, typical corner (main function) | at least 2.425, at most 2.575 | 2.4987 | V | tt iload=0.001 | met on the schematic |
| Output after start-up from zero, no load and 1 mA (main function, every corner) | at least 2.425, at most 2.575 | 2.4929 | V | ff_hot iload=0.001 | met on the schematic |
| Lowest instantaneous output, ripple included, 0 to 1 mA | at least 2.425 | 2.4722 | V | ff_hot iload=0.001 | met on the schematic |
| Highest instantaneous output, ripple included, 0 to 1 mA | at most 2.575 | 2.5193 | V | ss_cold iload=0.001 | met on the schematic |
| Lowest output at 1 mA over 10 mismatch samples, untrimmed (typical corner) | at least 2.425 | 2.4703 | V | tt iload=0.001 sample 10 | met on the schematic |
| Highest output at 1 mA over 10 mismatch samples, untrimmed (typical corner) | at most 2.575 | 2.5269 | V | tt iload=0.001 sample 2 | met on the schematic |
| Missed P-switch cycles in 200 at 20 MHz after start-up from zero | at most 0 | 0 | cycles | tt iload=0 | met on the schematic |
| Missed P-switch cycles in 200 at 20 MHz, driver with its bias, clock and switch load, 20 mismatch samples, slow corner | at most 0 | 0 | cycles | ss_cold sample 1 | met on the schematic |
| Missed P-switch cycles in 200 at 40 MHz after start-up from zero (stretch) | at most 0 | 200 | cycles | ss_cold fclk=40000000.0 iload=0 | missed on the schematic (stretch) |
| P-switch gate rise time, 10 to 90 % of its swing | at most 4 | 0.7337 | ns | ss_cold iload=0.001 | met on the schematic |
| P-switch gate fall time, 10 to 90 % of its swing | at most 4 | 0.92804 | ns | ff_hot iload=0 | met on the schematic |
| Rejection of a 20 mV, 100 kHz tone on the supply pin at the output (schematic transistors suffice) | at least 20 | 12.813 | dB | ss_cold iload=0.001 | missed on the schematic |
| Rejection of a 20 mV, 100 kHz supply tone of 26 dB (stretch) | at least 26 | 12.813 | dB | ss_cold iload=0.001 | missed on the schematic (stretch) |
| Cycle-averaged output deviation for a 0.1 to 1 mA load step and back, 10 ns edges, worst edge | at most 5 | 4.9295 | % | ff_hot | met on the schematic |
| Settling to 1 % after a 0.1 to 1 mA load step and back, worst edge | at most 3 | 1.45 | us | ff_hot | met on the schematic |
| Efficiency at 1 mA, counting all power from the supply, bias and clock sources | at least 50 | 56.631 | % | ff_hot iload=0.001 | met on the schematic |
| No-load supply current, including bias, clock and gate drive, from a transient | at most 600 | 569.93 | uA | tt iload=0 | met on the schematic |
| Phase margin of the regulation loop, from a transient loop-gain injection | at least 45 | 45.413 | deg | ff_hot iload=0.0001 | met on the schematic |
| Model's output ripple at 1 mA against the transistors' (error) | at most 20 | 1.604 | % | ss_cold | met on the schematic |
| Largest node span in the core during start-up, an upper bound on the voltage across any core device | at most 3.3 | 3.0531 | V | ff_hot iload=0.001 | met on the schematic |
| Largest forward bias of a switch well or MN's drain junction during start-up | at most 0.4 | 0.36714 | V | tt iload=0.001 | met on the schematic |
| Output peak during start-up from zero | at most 2.9 | 2.5657 | V | ss_cold iload=0.001 | met on the schematic |
| Lowest output during start-up after it first reaches its target (2.5 V, or 5 mV under its settled level where that is lower) | at least 2.425 | 2.4549 | V | ff_hot iload=0.001 | met on the schematic |
| Current from VOUT back to VIN through the precharge switch in regulation, the last 20 cycles of the start-up bench | at most 1 | 0.076763 | uA | ff_hot iload=0.001 | met on the schematic |
| MP's source-gate voltage in phase B at full error current, slow corner | at least 1.15 | 1.1711 | V | ss_cold | met on the schematic |
| MP's phase-B current at zero error current, fast corner | at most 50 | 15.402 | uA | ff_hot | met on the schematic |
| Missed P-switch cycles in 200 at 20 MHz, driver with its bias, clock and switch load, nominal devices | at most 0 | 0 | cycles | tt | met on the schematic |
| Cycles in 200 in which PG does not reach VON within 10 ns of CKB rising and hold it until CKB falls | at most 0 | 0 | cycles | tt | met on the schematic |
| Dead time from MP off to MN on | at least 1, at most 3 | 4.0501 | ns | ss_cold iload=0.001 | missed where measured (not measured as a row); no figure at ff_hot_iload_0 |
| Dead time from MN off to MP on | at least 1, at most 3 | 5.8542 | ns | ss_cold iload=0 | missed where measured (not measured as a row); no figure at ff_hot_iload_0 |
| Dead time from MO off to MN on | at least 0 | 3.2573 | ns | ff_hot iload=0 | met on the schematic |
| Dead time from MC off to MP on | at least 0 | 4.2377 | ns | ff_hot iload=0.001 | met where measured (not measured as a row); no figure at ff_hot_iload_0 |
| Drift of the output over the dcload window, the last ten of its 40 cycle averages less the first ten (signed) | at least -1, at most 1 | -0.63523 | mV | ss_cold iload=0.001 | met on the schematic |
| Drift of the output over the supply-rejection window with the fitted tone removed, the last ten cycle averages less the first ten (signed) | at least -1, at most 1 | 0.56857 | mV | ss_cold iload=0.001 | met on the schematic |
| Drift of the output before the load step, the ten cycle averages that end at the first edge less the ten that begin 2 us before it (signed) | at least -1, at most 1 | -0.18847 | mV | ff_hot | met on the schematic |
| Drift of the output over the loop-gain window, its last ten cycle averages less the ten just before it, one 4 us tone period apart so that the injected tones cancel (signed) | at least -1, at most 1 | -0.021395 | mV | ss_cold iload=0.001 | met on the schematic |
| Model's largest output error against 2.50 V from 0 to 1 mA at the corner's supply, half the ripple included | at most 75 | 26.481 | mV | ff_hot | met on the schematic |

The load step at ss, 1.45 V and 125 C (row step_deviation_hot_low, added after that run) is not met: 9.72 % against
5 % when the load falls from 1 to 0.1 mA (`signoff sim` of the loadstep bench on the same devices, commit 9f3bf64,
schematic with the extracted driver), and it stands in `signoff/pending`.

That run ended in SIGNOFF OPEN for both configurations: every row is met or stands in `signoff/pending`, and
every run gave its figures. The table was written by
`tools/results.py` from that run's spec folder (its table, figures and run folders). The two rows of the model give the
model's own figures, its ripple against that of the whole pump on the same netlists, although sign-off words them
as on the schematic. Rows that are not met are listed with their reasons in `signoff/pending`. Stretch rows are
printed and gate nothing. The loop gain of every corner and load of that run is tabulated in doc/loop_gain.rst.

## CPU time

Each sign-off run is one ngspice process on one core, with a 1 ns largest time step. The figures below are
the wall time of each run of signoff/aurlock.toml in the CI run of 2026-12-25 (commit 8126ae9), taken from its
run folder's file times (from the deck's writing to the log's last write), while signoff/aurlock.toml ran eight runs
at once and signoff/pdrv.toml two more beside it on the 8 cores, so they are longer than the CPU time of one
run alone.

| Bench | Simulated time | Runs | Wall time of all runs | One run at tt |
|---|---|---|---|---|
| startup | 11 us (1 us ramp, 200 cycles) | 12 | 5172 s | 540 s |
| dcload | 6.5 us | 19 | 4924 s | 294 s |
| psrr | 16 us (one tone period) | 6 | 3284 s | 553 s |
| loadstep | 16.5 us | 3 | 1831 s | 570 s |
| loop | 11 us | 6 | 2113 s | 340 s |
| pdrv | 12 us (220 cycles) | 23 | 9265 s | 387 s |

The steady-state benches start the pump from zero and wait for it to settle before they measure: dcload after
4.5 us (90 cycles), psrr after 6 us (120 cycles), loop after 7 us, and the load step comes at 7.5 us. With the
soft start the output has settled about 3 us into the start-up at every corner, and dcload's window moved from
6 us to 4.5 us. Its drift there is -0.64 mV at ss_cold with 1 mA, the largest of the points run, against
-0.004 mV with 0.5 mA and under 0.04 mV at tt and ff_hot (the CI run named under Results, schematic with the
extracted driver). The supply-rejection window stays at 6 us, where its drift is 0.57 mV at ss_cold with 1 mA,
and the loop and load-step windows were not shortened. Each of them prints the drift
of its own window, which a project row holds to 1 mV. The supply tone is fitted over one period.

The CI run named under Results (`.ci/run` on a clean clone with an empty home) took about 68 minutes of wall
time on 8 cores, against the 30-minute aim and within the 120-minute limit: signoff/aurlock.toml's spec rows
took 3575 s and its two planted faults 426 s, and signoff/pdrv.toml ended in SIGNOFF OPEN beside it. Both
configurations ended in SIGNOFF OPEN and `make test` exited 0. The earlier runs that stopped on "timestep too
small" are described in Design failures (Stalled time step in a driver mismatch sample). Most of the time goes to the mismatch runs
(20 pdrv samples and 10 dcload samples), to the start-up runs at 20 and 40 MHz, and to the model bench.

## Set-up

You need ngspice 45, KLayout with its Python module, Magic and Netgen, the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`, Python 3 with NumPy, gdstk and pytest (`make deps` installs the Python packages), and
`signoff`, the project's sign-off command, which must be installed on the machine. Only a run whose last line
reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Run the whole pump at the typical corner (start-up from zero at 1 mA):

    make startup CORNER=tt AT=iload=1e-3

A good run takes about ten minutes on one core. It prints one line of figures for the point, for example
`startup tt fclk=20000000.0 iload=0.001: ... vout_avg=2.4987, vout_peak=2.5249, ... missed=0, ...
vout_dip=2.4646` (this command on a clean clone of commit 8126ae9), then
`Not a sign-off.` with the folder of the run, then one `row NAME, met on the schematic: ...` line for each row
that the start-up bench feeds, and make exits 0. A row that misses is printed as missed and make ends in an
error. The bench targets run at 20 MHz unless `FCLK` is given (`FCLK=40e6` for the stretch point). Every row of
the bench is judged at the clock that ran, so in the default run the line of the 40 MHz row refers to 20 MHz.

Run the tests (the project's own tests, the driver's layout, then `signoff run` on both configurations in
`signoff/`, side by side):

    make test

CI runs `.ci/run`, which installs what it uses and then runs `make test`. signoff/aurlock.toml runs on every
core (`CORES`, by default all of them) and signoff/pdrv.toml on two more processes beside it (`DRIVER_CORES`).
Its log, build/signoff-pdrv.log, is printed once both have ended, and the target fails if either one fails.

## The drawn driver

The P-channel driver and its anti-deadlock block are drawn by `layout/pdrv.py` (`make layout`), a gdstk script
that places the kit's PCells, made one at a time through KLayout, in a PMOS row and an NMOS row with their
routing channels between. The latch's cross-coupled pair and clamp pair each share one PCell with dummies on
either side, and the two pulse mirrors are interleaved about their reference (ABBA), so that all three share a
centroid. It writes build/gds/pdrv.gds, 274.6 by 114.3 um, which is not committed. `signoff/pdrv.toml` holds it
to DRC, LVS and its extraction, and `signoff/aurlock.toml` simulates every bench with the extracted driver
(capacitance only) and the other blocks as schematics. A planted slip in the layout, the cross pair's drains
swapped, must fail LVS. The picture below was made by `layout/picture.py` (KLayout) from that layout.

![Drawn P-channel driver](doc/pdrv_layout.png)

## Model and datasheet

The model (model/, described in the Model document in doc/) gives the DC output against load and supply, the
ripple, the loop gain and supply rejection, and an estimate of the output noise, from block simulations that
its bench runs at each corner. `make model CORNER=tt` runs that bench at one corner and prints the model's
figures next to the ripple of the whole pump on transistors at 1 mA. `make sweeps` runs it at the three corners
and writes the Model sweeps document. The Datasheet document in doc/ gives the pins, the operating
conditions, the worst figure of every locked row at each corner and the main curves. Its table of rows is
written by `tools/datasheet.py` (`make datasheet-rows`) and its plots by `tools/plots.py` (`make plots`), both
from the spec folder of a sign-off run.

## Planted faults

Each planted fault is a patch that sign-off applies to a copy of the project before it rebuilds and reruns the
row that must catch it.

| Patch in tests/faults | Configuration | Slip | Caught by |
|---|---|---|---|
| no_antideadlock.patch | signoff/aurlock.toml | the anti-deadlock pulse disconnected from the latch, in the driver's schematic and carried into its layout, so LVS still passes | driver_missed, pdrv bench at every corner |
| divider_unit.patch | signoff/aurlock.toml | one rhigh unit of the divider's lower leg left out, so FB is 11/24 of VOUT | model_window, model bench at every corner |
| pdrv_cross_swap.patch | signoff/pdrv.toml | the drains of the latch's cross pair swapped in the layout | LVS |

`make nopulse CORNER=tt` runs the pdrv bench on the patched schematic with plain ngspice, to see the latch stall
without the pulse.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block, and the top cell aurlock |
| benches/ | the sign-off benches startup, dcload, psrr, loadstep, loop and pdrv |
| benches/blocks/ | block benches for design work, run with `tools/runbench.py` |
| aurlock/ | corner set-up for ngspice, waveform measurements and the bench figures |
| layout/ | the driver's layout script, its PCell helper and its picture |
| tools/ | the gm/ID and delay table generator, the block bench runner, the crossings and loop-gain tables |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| model/ | the model of output error, ripple, supply rejection and noise, its block decks and its sweeps |
| tests/ | tests of the measurements, test inputs in tests/cases, planted faults in tests/faults |

`make tables` writes the gm/ID and delay tables into build/tables (they are generated, not committed).
`make blocks CORNER=ss_cold` runs the block benches at one corner. `make crossings` runs each block's shortest
bench at the crossings of the ranges (slow and cold at the highest supply, fast and hot at the lowest, and
passives at the opposite extreme of the MOS corner), and the start-up bench at fast and cold with no load and at
slow and hot with 1 mA, and writes doc/crossings.rst.
