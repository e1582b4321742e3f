Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the plan in hand. They
worked cases by hand at the worst corner and reported the faults below, each with its failing case. A second
reading of the plan added R11 to R13, and a review of the changed driver and clock generator added R14 to R18.
R19 to R30 come from a review of the first transistor-level circuit. The fixes are in the circuits, and the last column names the row of the
sign-off configuration that covers each case. Where that row is still pending, its value and reason are in
``signoff/pending``.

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

Checked by hand in the first reading and not shown to fail: the ss_cold headroom, the efficiency at ff_hot, the
ripple and the DC error budget. The CPU time of a pump cycle was measured on the sign-off benches and is given
in the README.
