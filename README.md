# Aurlock

Aurlock is a regulated 2x charge pump for an auxiliary rail on IHP SG13G2. It turns a 1.45 to 1.65 V supply into
2.50 V for loads up to 1 mA, switching at 20 MHz. Regulation acts in current mode on the P-channel switch, whose
driver carries an anti-deadlock block: on every clock edge it injects a short mirrored current pulse into the
driver latch's discharge node, so the latch flips on every edge while its standing tail current stays at 4 uA.
Every core device is sg13_hv. The flying capacitor (300 pF) and the output capacitor (1 nF) are cap_cmim outside
the core.

```
                     VREF                         VIN            VIN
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

The circuit, its phases and the driver are described in doc/architecture.rst. The design review's findings and
the rows that cover them are in doc/design_review.rst, and the failures met on the way in doc/failures.rst.

## Results

RESULTS_TABLE

## CPU time

Each sign-off run is one ngspice process on one core. The figures below are the CPU time of one run of each
bench at tt, RUNTIME_SOURCE.

CPU_TABLE

The steady-state benches start the pump from zero and wait for it to settle before they measure. To keep the
whole sign-off run near its 30-minute aim on 8 cores, the settling was shortened by count: dcload and psrr
measure after 6 us (120 cycles), loop after 7 us, and the load step comes at 6 us and returns at 9.5 us. The
counted windows themselves (200 cycles, 40 cycles, two tone periods, one 4 us loop window) are as defined in the
architecture. WALL_TIME

## Set-up

You need ngspice 45, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off command, which must be installed on the machine. Only a run whose last line
reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

Run the whole pump at the typical corner (start-up from zero at 1 mA):

    make startup CORNER=tt AT=iload=1e-3

Run the tests (the project's own tests, then `signoff run` on every configuration in `signoff/`):

    make test

CI runs `.ci/run`, which installs what it uses and then runs `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit per block, and the top cell aurlock |
| benches/ | the sign-off benches startup, dcload, psrr, loadstep, loop and pdrv |
| benches/blocks/ | block benches for design work, run with `tools/runbench.py` |
| aurlock/ | corner set-up for ngspice, waveform measurements and the bench figures |
| tools/ | the gm/ID and delay table generator, the block bench runner |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurements, test inputs in tests/cases, planted faults in tests/faults |

`make tables` writes the gm/ID and delay tables into build/tables (they are generated, not committed).
`make blocks CORNER=ss_cold` runs the block benches at one corner.
