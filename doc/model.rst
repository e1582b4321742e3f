Model
=====

The model gives the pump's DC output against load and supply, its ripple, its loop gain and supply rejection,
and an estimate of its output noise. It is a Python package (model/) that closes the regulation loop on two
parts, the regulation path and the doubler, whose parameters come from block simulations at the corner in
question. The model bench (``signoff sim signoff/aurlock.toml model --corner tt``, or ``make model``) runs the
block decks and the whole pump at 1 mA through sign-off's corner header and cell netlists, saves the blocks'
parameters in params.json in its run folder, and prints the model's figures and the whole pump's ripple.

The bench runs its decks two at a time, or as many at a time as AURLOCK_MODEL_JOBS gives (1 runs them one
after the other). The divider and every level of the path start from the path's two sweeps, so those run before
them, and each level tries its starts before it runs its own operating point. The doubler's decks and the whole
pump need nothing from the path. The whole pump and the doubler's phase deck, the two longest runs, are started
first, and the path's shorter decks fill in around them. Each deck keeps its own run folder, so the figures do
not depend on the count. A deck that fails ends the bench with its name once the others have finished. Note
that sign-off counts the bench as one command against its -j cores.

Regulation path
---------------

The path runs from FB through the amplifier, the V-to-I and the driver's on-level to MP's conductance in phase B.
The decks (model/decks/reg_*.sp) hold the real cells bias, fbdiv, ea, vi, pdrv and switches, with the bench
sources of the pump, CKB held high so that PG sits at VON, and MP's drain held 2 VIN - 2.5 V below VIN, the
source-drain voltage that phase B starts from at light load. MP's conductance g is its current over that
voltage. MP works near saturation in phase B, so its current there, not its resistance at a few tens of
millivolts, sets the charge that it passes.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Source
   * - beta = FB / VOUT
     - .op and .ac of the divider (div_ratio.sp)
   * - g(FB), IERR(FB)
     - DC sweep of the divider input, 1 mV steps with a fine sweep over the steep part
   * - dg/dFB (f), dg/dVIN (f)
     - .ac about each of ten levels of g from 0.7 to 20 mS, interpolated in log f and log g
   * - noise referred to FB
     - .noise at PG about each level, referred to FB through the simulated PG/FB gain

The amplifier's offset and finite gain are both in g(FB): the FB at which the path gives a conductance g is
VREF + offset(g), and the output that the path holds is VOUT = (VREF + offset(g)) / beta. Each level is checked
against a transient with one real CKB cycle. The path's gain of several hundred S/V makes its open operating
point hard to find, so each level tries a few starts, and a level that finds none, or at which PG does not
return to its operating point, is left out. At least three levels must remain, and a load outside them takes
the gains of the nearest one. At ff_hot below
about 3 mS (IERR under 1.3 uA) the on-level generator oscillates near 1.3 MHz with CKB held high. This was seen
in the path deck only (signoff sim of the model bench at ff_hot, schematic blocks with the extracted driver),
and was not looked for in the pump.

Doubler
-------

The doubler is a two-phase switched RC. In phase A, CF recharges towards VIN through MN and MC (R_A) for t_A. In
phase B, CF in series with COUT discharges through MP and MO (R_B = R_MP + R_MO) for t_on, the time in which MP
and MO conduct together. model/pump.py solves its periodic steady state in closed form, with the charge that
VOUT loses to the blocks and to back-charge each cycle (Q_lost). The peak-to-peak ripple follows from the charge
balance

    ripple = (ILOAD (T - t_on) + Q_lost) / COUT

unless the phase-B current falls below the load before MO turns off, in which case the peak is taken where it
does. R_MP is the resistance that gives the output the regulation path holds.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Source
   * - CF, COUT
     - .ac of the cap_cmim instances at the corner (cap_kit.sp)
   * - R_MN, R_MC, R_MO
     - .op of copies of the switches cell with 50 mV across each switch at its gate drive (sw_ron.sp)
   * - t_on, t_A, t_back, Q_lost
     - transient of clkgen, ndrv, lsout, pdrv, bias and switches with CF, VOUT held at 2.5 V through an ammeter
       for each block's VOUT pin and IERR sunk at 25 uA (phase_block.sp)

Note that the doubler's equations treat MP as a resistor, so the model's phase-B current decays as an RC while
the transistors' current stays nearly flat, because MP works near saturation. The ripple is not affected,
since in both the current stays above the load until MO turns off. The output resistance and the gain from MP's
conductance carry this error, and with them the loop gain and the rejection.

Loop
----

The loop gain is

    T(f) = -beta G_path(f) (dVOUT/dg) exp(-j pi f / fclk) / (1 + j 2 pi f R_out COUT)

where G_path = dg/dFB, dVOUT/dg and R_out come from the doubler's equations at the operating point, and the
exponential is the sampling delay of half a clock period. The DC output is where the path's g(beta VOUT) meets
the conductance that the doubler needs at that output and load. The supply rejection is

    VOUT / VIN = (dVOUT/dVIN + (dVOUT/dg) G_supply(f) exp(-j pi f / fclk)) / ((1 + j 2 pi f R_out COUT) (1 + T(f)))

with the doubler's own feed-through dVOUT/dVIN, close to 2. The output noise is the path's noise at FB over
beta, shaped by T / (1 + T). It is an estimate from .noise of the path at its operating point. ngspice has no
periodic noise analysis, so the switches' noise and its folding by the clock are not in it.

Limits
------

In the CI run of 2026-12-24 (commit 75a62f2) the model met the transistors' ripple within 2 % and their output
within 2 mV at every corner (Datasheet document, Model), against schematic blocks with the extracted driver. Its supply rejection at 100 kHz and 1 mA is 4 to 19 dB below the transistors', and its loop
gain at 0.25 MHz is about a half to a third of the loop bench's. Two simplifications are the likely causes,
and no run has separated them. The doubler treats MP as a resistor, which passes the supply to the output as
2 VIN does, where the transistors' MP works near saturation. The path is linearised with CKB held high, and
its gain then carries a resonance of the on-level generator near 2 MHz. In every case compared (three corners at 100 kHz, and 300 kHz and 1 MHz at tt)
the model reads below the transistors.

Figures
-------

The model bench prints these figures at its corner, with the corner's supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - vout_model_v, vout_noload_model_v
     - DC output at 1 mA and with no load
   * - load_reg_mv
     - DC output at 1 mA less that with no load
   * - window_err_mv
     - largest of abs(VOUT - 2.50 V) plus half the ripple, from 0 to 1 mA (row model_window, 75 mV)
   * - ripple_model_mv, ripple_tran_mv, ripple_err_pct
     - ripple at 1 mA from the model and from the whole pump on transistors, and the error of the model
       (row model_ripple, 20 %)
   * - rejection_model_db
     - rejection of a 100 kHz supply tone at 1 mA
   * - noise_model_uv
     - output noise estimate, rms from 10 Hz to 10 MHz, at 1 mA

``make sweeps`` runs the model bench at the three corners and writes the sweeps over load, supply and frequency
into the Model sweeps document and the curves into build/model. ``make sweep-doc
MODEL_RUNS=build/signoff/aurlock/spec/model RUNNAME="..."`` does the same from the parameters of a sign-off run.
