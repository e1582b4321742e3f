Design review
=============

Each finding below comes from a reading of the plan or of a circuit against the specification, with cases
worked by hand at the worst corner, or from a run that showed the failing case. R1 to R10 come from the first
reading of the plan, R11 to R13 from a second reading, R14 to R18 from a reading of the changed driver and clock
generator, and R19 to R30 from a reading of the first transistor-level circuit with its runs. R31 to R40 come from
a reading of the drawn driver, the model and the CI run of commit 80bfc4c, R41 to R45 from a reading of the
revised plan for the start-up sequence, the headroom budget and the dead times, and R46 to R50 from a reading of
the start-up circuits as first built, with cases worked by hand from the gm/ID tables. R51 to R53 come from a
reading of the soft-start reference as built, with cases worked by hand and operating points of single devices.
R54 comes from a run of the load step at ss, 1.45 V and 125 C, and R55 from start-up runs with slower supply
ramps and late references.
The fixes are in the circuits,
and the last column names the row of the sign-off configuration, the test or the run that covers each case.
Where that row is still pending, or the fix is not built yet, its value and reason are in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss_cold at 1 mA. A PMOS follower pull-down leaves PG one threshold above VSS, so MP's source-gate
       voltage stays near its own threshold and the output stays near its precharge level.
     - pump fails
     - On-level node VON set by R1 and a diode-connected 1/100 replica of MP carrying IERR, held by a sinking
       buffer and a reservoir capacitor. An NMOS switch connects PG to VON.
     - ``driver_full_drive`` (pdrv.vsg_full at ss_cold), ``regulates``, ``vout_low``
   * - R2
     - tt at no load. A pull-up gated from the clamped latch node has only MP's own on-voltage as drive, and PG
       rises in tens of nanoseconds or not at all.
     - gate edges fail
     - Pull-up and on-level switch are driven rail to rail by buffers of the latch state.
     - ``pgate_rise`` and ``pgate_fall`` at 0, 0.5 and 1 mA
   * - R3
     - Load step from 0.1 mA. With MP's current quadratic in the error current the crossover falls to 0.7 MHz at
       light load and the droop reaches 8 %.
     - step fails
     - MP mirrors IERR 1:100 in phase B, so the loop gain hardly moves with load.
     - ``step_deviation``, ``loop_phase_margin`` at 0.1 and 1 mA
   * - R4
     - tt at no load. Gate drive of MC and MO from VOUT and the back-charge of CFB's node add up to about 500 uA.
     - margin
     - Budget of 520 uA against the 600 uA limit.
     - ``iq_noload``
   * - R5
     - ff_hot at zero error current. A clamp matched to MP cannot keep MP under 5 uA and still reach 20 Ohm at
       ss_cold.
     - one corner fails
     - With the replica carrying IERR, MP is off at zero IERR. The floor budget is 50 uA at ff_hot.
     - ``driver_floor`` (pdrv.ifloor_ua at ff_hot), ``vout_high`` at no load
   * - R6
     - Start-up, phase A. A well tied to CFT is forward biased by up to 1.15 V against VIN when CFB is grounded.
     - latch-up risk
     - The n-wells of MC and MO each sit on a two-PMOS selector of the higher of their two terminals.
     - ``well_forward`` (startup.vwell_fwd)
   * - R7
     - ff_hot start-up at no load. A saturated amplifier drives IERR to twice its range and VOUT overshoots to
       about 3.25 V.
     - overstress
     - The amplifier's output and IERR are clamped near 1.3 times the full-load value.
     - ``startup_peak``, ``device_voltage``, ``regulates`` at ff_hot
   * - R8
     - tt at 0.1 mA with a 100 kHz supply tone. A V-to-I referred to VSS turns an amplifier output that follows
       VIN into error current.
     - rejection fails
     - The V-to-I is a PMOS follower with its resistor to VIN and one NMOS mirror.
     - ``supply_rejection`` at 0.1 and 1 mA
   * - R9
     - tt at no load. A pulse added to the clamped branch pulls the on-level down for the whole phase.
     - regulation fails
     - The anti-deadlock pulse enters only the latch's two discharge nodes.
     - ``vout_high`` at no load, ``driver_on_level``
   * - R10
     - ff_hot at 1 mA. PG swings only between 1.19 and 1.65 V, so a sense inverter on PG never trips and MN
       overlaps MP's turn-off.
     - efficiency margin
     - Break-before-make takes MP's state from the driver's full-swing signal MPON.
     - ``efficiency``, ``dead_mp_mn``, ``dead_mn_mp``
   * - R11
     - Light load. With VIN on the gate of the NMOS that connects PG to VON, its drive is only MP's own
       source-gate voltage plus body effect, so it stays off and PG creeps down through the phase.
     - gate fall fails
     - The switch gate swings to VOUT through a level shifter in the driver. The pull-up stays in the VIN
       domain, with break-before-make between the two.
     - ``pgate_fall`` at no load, ``driver_on_level``
   * - R12
     - Phase edges. Nothing orders MO's turn-off against MN's turn-on or MC's turn-off against MP's turn-on,
       so VOUT can discharge through MO and MN, or connect to VIN through MC and MO.
     - output error and efficiency
     - The clock generator also waits for GC before phase B and for GO before phase A, sensed from the VOUT
       domain. A VOUT detector bypasses these terms until VOUT has precharged, so start-up cannot hang.
     - ``dead_mo_mn``, ``dead_mc_mp``, ``missed_startup``
   * - R13
     - A latch that flips late still lets PG dip below VIN - 0.25 V and return, so a cycle in which MP never
       conducts passes the count.
     - the count misses faults
     - A cycle also counts as missed unless PG comes within 0.1 V of VON 10 ns after CKB rises and stays there
       until CKB falls. Both the start-up and the driver benches count it.
     - ``driver_on_level``, ``missed_startup``, ``missed_mismatch``

   * - R14
     - Start-up. A two-PMOS selector of VIN and VOUT conducts through neither device while VOUT is within a
       threshold of VIN, so the switch gate sits one well diode below VIN and the switch has about 0.4 V of
       drive. Every cycle is missed.
     - start-up fails
     - Seen in the first start-up run at tt (VOUT stuck at 0.9 V). The selector was removed and the switch
       gate's level shifter runs from VOUT.
     - ``missed_startup``, ``regulates``
   * - R15
     - A VIN-level input on a buffer supplied from 2.5 V leaves its PMOS on.
     - not a fault of the circuit
     - The switch gate is one side of a cross-coupled level shifter with NMOS set and clear devices, so no
       VIN-level signal drives a VOUT-domain PMOS.
     - ``pgate_fall``, ``driver_on_level``
   * - R16
     - MPON taken from the switch gate reports MP off about 2 ns before PG has risen past MP's threshold, so
       MN can turn on while MP conducts.
     - shoot-through
     - MPON's falling edge now comes from a small copy of MP that senses PG.
     - ``dead_mp_mn``, ``efficiency``
   * - R17
     - GO is read by a VIN-supplied gate near VIN/2, while MO is off only near VOUT - |Vtp|, so MN can race
       the rest of GO's rise.
     - output error and efficiency
     - No change. The dead time from GO passing VOUT - 0.6 V to NG passing 0.6 V is measured, and it is
       2.42 ns or more at every point of the sweep that gave a figure.
     - ``dead_mo_mn``
   * - R18
     - The precharge bypass is released asynchronously, so a release just after CLK rises can give a runt CKB
       pulse and a missed cycle, and a release that mismatch puts ahead of the sense gates can stop both
       phases.
     - start-up risk
     - Shown in the start-up run at tt with no load, where a CKB pulse of about 1.5 ns at the release counts
       as one missed cycle. The release now passes through a latch that is transparent only while CLK is
       low, where CKB is low. CKA was the planned enable, but CKA no longer runs during precharge.
     - ``missed_startup``

   * - R19
     - ss_cold at 1 mA. The compensation zero sat at 133 kHz, so the output settled with a tail of 1.1 to 1.4 us
       that fell into the dcload, psrr and loop windows.
     - wrong figures, rejection margin
     - The nulling resistor and the Miller capacitor were resized for a zero near 0.55 MHz, and every
       steady-state bench prints its own drift.
     - ``dcload_settled``, ``psrr_settled``, ``loop_settled``, ``supply_rejection``, ``loop_phase_margin``
   * - R20
     - Every corner. MP runs in triode in phase B, so the pump is a resistance-mode plant whose gain moves
       from 0.95 MHz to 3.5 MHz of crossover at ff_hot and whose supply feed-through at 1.45 V is large.
     - rejection, margin and load step
     - The amplifier's input pair lost its degeneration and the V-to-I gained a bleed, so the gain at light
       load and at the low supply rose while the margin at the highest plant gain held.
     - ``loop_phase_margin``, ``supply_rejection``, ``step_deviation`` at every corner, and the crossings
   * - R21
     - ss_cold. vsg_full was read at a forced 60 uA, while the amplifier's clamp stops IERR near 50 uA, and
       the clamp was 2.1 to 3 times the full-load need.
     - wrong figure, margin
     - The driver bench now takes IERR from the amplifier and V-to-I at their clamp and prints it. The clamp's
       replica is a quarter of the V-to-I.
     - ``driver_full_drive``, ``startup_peak``
   * - R22
     - ss_cold at 1 mA. During precharge MP and MC shorted CF in every phase B, 7 to 9 mA from the supply.
     - margin, supply sag at the release
     - Phase B is enabled only once MC is off and the precharge is released, so MP stays off during
       precharge.
     - startup at every corner, ``missed_startup``
   * - R23
     - ff_hot with no load. The amplifier wound up on its clamp and VOUT overshot to 3.08 V.
     - start-up peak and device voltage
     - A ceiling two diodes below VIN stops the first stage before the second stage turns off.
     - ``startup_peak``, ``device_voltage``, ``vout_low`` at ff_hot with no load
   * - R24
     - settle_us took its band about the last cycle average of its own window, so a slow tail read as settled.
     - a failing row read as met
     - The final level comes from a later interval, which must itself be still within 0.1 %.
     - ``step_settling``, with the known-answer tests of a slow tail and of a still-moving output
   * - R25
     - rejection_db fitted the tone over two periods from its start, so a drift passed for rejection.
     - a failing row read as met
     - Offset, slope and tone are fitted together over one tone period, on cycle averages, and a drift larger
       than the supply tone fails the run.
     - ``supply_rejection``, with known-answer tests for drift in both directions
   * - R26
     - The tests passed with the missed-cycle tests joined by "and", with the on-level tolerance doubled, with
       only the first load edge judged, with the pre-step level taken as final and with the last unity-gain
       crossing taken.
     - tests that could not fail
     - Known-answer cases through the post scripts for each: a cycle that fails only the swing test and one
       that fails only the on-level test, PG 0.15 V off VON, the worse dip on the second edge, a new final
       level, the first unity crossing.
     - the project's tests
   * - R27
     - A cycle counted as good when PG fell 0.26 V to a VON 0.26 V below VIN, with no MP current.
     - a missed cycle read as good
     - On the driver bench a cycle is also missed when MP's phase-B charge is under half of what the
       cycles around it predict (the smaller of their median and a line through them).
     - ``driver_missed``, ``missed_mismatch``, ``driver_never_misses``, with known-answer tests
   * - R28
     - An edge whose 90 % crossing fell in the next period was dropped.
     - a failing row read as met
     - Each edge is followed up to the next opposite crossing, and one that never completes gets that whole
       window.
     - ``pgate_rise``, ``pgate_fall``, with known-answer tests
   * - R29
     - No steady-state bench checked that it had settled, so a drift read as deviation or as a loop crossing.
     - wrong figures
     - dcload, psrr, loadstep and loop print the drift between the first and last ten cycle averages, held to
       1 mV by a project row.
     - ``dcload_settled``, ``psrr_settled``, ``loadstep_settled``, ``loop_settled``
   * - R30
     - CI took 73 minutes on 8 cores against 30, with the step pinned at 100 ps.
     - CI time
     - Every bench has a 1 ns largest step, the supply tone is fitted over one period, and the settling was
       shortened by count where the drift rows allow.
     - the CI time recorded in the README
   * - R31
     - ss_cold, 1.45 V, 1 mA. The doubler is in dropout. With MP fully on the open-loop output is 2.576 V, so MP
       keeps about 97 mV, below its knee, and the supply passes at 2.35 V/V (13.3 dB of rejection).
     - breaks supply_rejection
     - A headroom budget for the power stage: MP and its replica wider at 1:100, a stronger MN, MO opened after
       MP, dead times of 1 to 3 ns. Not built yet.
     - ``supply_rejection`` (pending), and an open-loop headroom row that is not built yet (pending)
   * - R32
     - Every corner. MP works at its knee as a current source, while the model treats it as a resistor, so the
       model's rejection reads 4 to 19 dB under the transistors'.
     - a datasheet curve off by up to 20 dB
     - The model takes MP's phase-B current from its block deck. Not built yet.
     - a model rejection row that is not built yet (pending)
   * - R33
     - tt, no load. MO opens about 3 ns before MP and back-charges CF's bottom plate, about 50 uA.
     - iq margin, headroom
     - GO follows MP's conduction. Not built yet.
     - ``iq_noload``, and the dead time from MP on to MO on, which is not printed yet (pending)
   * - R34
     - ss_cold, 1 mA, start-up. The four missed cycles are the precharge's, because MC and MO cannot follow the
       1 us supply ramp at -40 C.
     - breaks missed_startup
     - A precharge PMOS from VIN to VOUT with VSG = VIN, a VOUT-domain gate and its own well, released with the
       pump. The start-up bench prints the release time.
     - ``missed_startup`` at every corner and load, the start-up crossings in the Crossings document
   * - R35
     - ss_cold, MN off to MP on 5.65 ns, because CKB waits for the NG sense and the driver then flips.
     - dead time over budget
     - CKB launched from CLK behind the release latch, the permit in the driver's set stacks. Not built yet.
     - ``dead_mn_mp`` (pending)
   * - R36
     - ss_cold, MP off to MN on 4.07 ns, and at ff_hot with no load no figure.
     - dead time over budget, a figure lost at light load
     - ndrv's last stage gated by MPON, and MP's edges taken at a level that every load reaches. Not built yet.
     - ``dead_mp_mn`` (pending)
   * - R37
     - ff_hot, no load, start-up. After IERR reaches zero VON recovers only through MP's gate-charge dumps, so
       VOUT peaks at 3.011 V and the node span reaches 3.349 V.
     - device voltage over the rating
     - A VON pull-up enabled only while IERR is near zero, stopped at the replica's balance, and a soft-start
       reference. The pull-up was built and left out, because it cost phase margin at light load (R47). The
       soft start (cell sstart) is in the circuit and removed the overshoot.
     - ``startup_peak``, ``device_voltage``, ``von_pullup`` (pending), the start-up crossing at fast and cold
   * - R38
     - ff_hot, no load. After the overshoot the amplifier's first stage winds down, so VOUT dips to 2.306 V.
     - an output out of its window that no row saw
     - A floor on the first stage that mirrors its ceiling. The start-up bench prints the lowest VOUT after it
       first reaches its target. The floor alone did not hold the row with no load; the soft start, which
       removed the overshoot, did.
     - ``startup_dip``, ``step_deviation``
   * - R39
     - The README's main command ended in a make error, because the start-up at tt missed one cycle.
     - a first run that fails
     - missed_startup met at tt, and the README says what a good run prints.
     - ``missed_startup``, the README's main command
   * - R40
     - Documents with plots and captions from a run that did not draw them, measured rows printed as not
       measured, crossings marked met without their limit, and pending rows without their attempts.
     - figures that cannot be trusted
     - The results and loop-gain tables name the netlists read from the run folder, a partly measured row shows
       its worst figure, the crossings hold the phase margin, and the plots are redrawn from the run they name.
     - the tests of tools/results.py (worst figure in both orders), of the driver's flip delay, and of the
       Crossings document's verdict
   * - R41
     - ss_cold, 1 mA, at the release. A soft-start ramp from below FB leaves IERR at zero, VOUT falls and the
       pump re-enters precharge inside the counted window.
     - breaks missed_startup
     - The release is one-shot. The soft-start reference is preset to FB until the release and kicked about
       0.2 V above it at the release, so IERR rises before the first counted cycle (Design failures, Soft start).
     - ``missed_startup`` at every corner and load
   * - R42
     - ss_cold, 1.45 V, 1 mA. The headroom parts of the revised budget give 2.636 V, under the 2.65 V row.
     - the headroom row fails, iq margin
     - MN and MC time constant at most 0.5 of phase A's conduction time, MP's drop counted. Not built yet.
     - the open-loop headroom row, ``iq_noload`` (pending)
   * - R43
     - tt, no load. With GO following MPON at an early trip, MO still opens before CFT reaches VOUT.
     - breaks iq_noload
     - GO waits for CFT to reach VOUT. Not built yet.
     - ``iq_noload`` (pending as a fix not built)
   * - R44
     - ss_cold with fast RC, 1 mA. The input pair's gm rises 1.7 times from hot to cold, so the cold corner can
       carry the highest loop gain, and the crossing case reads 38.6 deg.
     - breaks loop_phase_margin
     - A PTAT tail that holds the pair's gm flat over temperature. Not built yet.
     - ``loop_phase_margin``, the regulator crossings (pending)
   * - R45
     - ss_cold, soft start. A two-PMOS selector lets the precharge switch's well follow VOUT through its p+
       junction at 0.5 to 0.65 V forward.
     - breaks well_forward
     - The precharge switch's well is tied to VOUT through a switch from the release on.
     - ``well_forward`` at every corner and load
   * - R46
     - tt, supply ramp, soft-start attempt. The kick PMOS of the soft start has its source on VREF (1.2 V from
       t = 0) and its well on VIN, so at 0.2 us (VIN 0.3 V) its junction is forward-biased and draws about 25 uA
       from the reference until VIN passes 0.8 V.
     - well forward bias over 0.4 V, latch-up risk
     - A well of its own on VREF. The kick PMOS's source is VREF and its drain stays between VSS and VREF, so
       neither of its junctions can be forward-biased, and VREF less VIN is not added to the bench's list.
     - none by simulation: the forward-bias list of the start-up bench does not hold this junction
   * - R47
     - ff_hot, regulation. The VON pull-up's enable devices run at 0.05 and 0.5 uA/um, outside weak inversion,
       so the window is 0.16 to 0.26 V below VIN by the gm/ID tables, not 0.1 V, and the IERR node rests about
       0.36 V below VIN, which leaves 0.13 V to the ringing with CKB held high.
     - pull-up firing in regulation
     - A defined offset (equal devices with a source resistor of about 200 kOhm) or both devices under
       10 nA/um, then the on-level testbench again.
     - ``loop_phase_margin`` (44.50 deg at ff_hot with 0.1 mA with the pull-up, 45.52 deg without it; the
       pull-up is not in the circuit, ``von_pullup`` pending)
   * - R48
     - Power-up. The one-shot release latch has no clear: a latch that comes up released holds ready high,
       the precharge switch becomes a diode once VOUT passes its threshold, and VOUT stays a threshold under
       VIN.
     - breaks missed_startup in silicon, not in the bench, which starts every node at zero
     - A power-on clear on REL that overrides the keeper while the supply is low, and a bench case with the
       latch preset high.
     - ``release_power_on`` (pending)
   * - R49
     - ff_hot, 1 mA, after the early release at 0.58 us. VOUT falls up to 0.41 V under the rising VIN while the
       precharge well is already on VOUT, so the well's junction sits near 0.40 V forward.
     - no margin on well_forward
     - A release qualified by the supply level, or the well kept on VIN until VOUT passes VIN.
     - ``well_forward`` at every corner and load (0.362 V at ff_hot with 1 mA in the start-up run of this
       change), and the start-up crossing at slow and hot
   * - R50
     - ss_cold, 1 mA, soft-start attempt. The 0.25 V kick leaves VRS 0.11 to 0.25 V above FB, which steers the
       pair fully and puts IERR on its clamp, and the clamp's surplus closes the gap at only 0.24 V/us, so the
       amplifier stays railed for most of the ramp.
     - the soft start does not keep the amplifier off its clamp
     - A kick of 50 mV or less with an input stage that works at a 0.6 V common mode, and a slope of about
       0.17 V/us. Not built: the soft start in the circuit kicks about 0.2 V, because a smaller kick missed the
       first cycles at ss_cold with this amplifier, and IERR stays on its clamp for most of the ramp there.
     - ``soft_start`` (pending)
   * - R51
     - Power-up, ff_hot and ss_cold. While relb is still low the kick PMOS holds the kick plate at VREF, and it
       falls to VSS once VIN passes about 0.6 to 0.8 V, which pulls 0.53 pC (about 0.12 V) off VRS that the weak
       preset can hardly return before the release. With VREF ramped together with VIN the plate never rises,
       so the full 0.23 V kick would land, and at ff_hot with no load the 18 um kick already dipped VOUT.
     - the kick depends on the order of VREF and VIN, a dip under the window
     - No change. In the start-up bench, with VREF up from the start, the early rise couples about 0.22 V onto
       VRS and the fall takes it back, so VRS is within 0.2 mV of FB 0.1 us before the release (start-up runs at
       ss_cold and ff_hot with VRS and FB written out). With VREF ramped from zero with VIN over 1 us, signoff
       sim of the start-up bench at ss_cold and ff_hot, both loads, met every start-up row (dip 2.4851 V at ff_hot
       with no load, 2.4536 V with 1 mA, no missed cycle). A VREF up long before VIN was not run; gating the kick
       devices from a VREF-supplied inverter of REL would remove the case and is not built.
     - the start-up rows, and that run with VREF ramped (not in CI)
   * - R52
     - ss_cold, before the release. The preset's PMOS never conducts (its source-gate voltage is FB, 0.6 V) and its
       NMOS is 0.8 MOhm at the release, so VRS follows VOUT through the top plate's switch as a follower and
       trails FB by about 0.05 V at the release.
     - the kick at ss_cold is smaller than at ff_hot, which eats the start-up margin
     - No change. In the start-up runs VRS was 24 to 27 mV under FB 10 ns before the release at ss_cold and 4 to
       8 mV at ff_hot, and the kick was set with that lag in place. A release qualified by the supply would
       remove it and is not built.
     - ``missed_startup``, ``startup_dip`` at ss_cold and ff_hot
   * - R53
     - Regulation, ss_cold. The follower's unequal drain voltages give VRS -1.75 mV against VREF, and its pair
       and mirror about 1.75 mV at one sigma, so VOUT moves by -3.6 mV and by up to 11 mV at three sigma. No
       line of the DC error budget holds it.
     - takes most of the window's reserve
     - The offset is stated with the soft start in the Architecture document. The mismatch samples of the output
       rows run the whole pump, soft start included.
     - ``vout_low_mismatch``, ``vout_high_mismatch``, ``regulates``
   * - R54
     - ss, 1.45 V, 125 C, load falling: in dropout the amplifier sits on its clamp, so MP over-delivers
       (9.72 %).
     - step over 5 %
     - None kept; best 4.67 % (faster phase A, 14.6 pF reservoir, degenerated pair), but PG alternated.
     - ``step_deviation_hot_low``
   * - R55
     - ss_cold, 1 mA, VIN ramp of 5 us or more, or VREF or IBIAS after VIN: the release trips early and never
       returns; the output stays at 0.81 V.
     - pump does not start
     - Start-up conditions named in the datasheet.
     - no row; the start-up runs named in the datasheet's Operating conditions (not in CI)

Checked by hand in the first reading and not shown to fail: the ss_cold headroom, the efficiency at ff_hot, the
ripple and the DC error budget. The CPU time of a pump cycle was measured on the sign-off benches and is given
in the README.
