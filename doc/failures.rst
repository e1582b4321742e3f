Design failures
===============

Each note gives the failure as it was seen in a run, its cause and the fix that went into the circuit or the
bench. The block benches are in benches/blocks and the sign-off benches in benches.

Regulation path
---------------

Divider too slow for its feed-forward capacitor
   The first divider's rhigh units (2 um by 54 um) carried about 270 fF of their own, so FB over VOUT fell to 0.39
   at 5 MHz and the feed-forward capacitor did nothing. The units are now 1 um by 27 um.

Amplifier clamp oscillated
   The first output clamp pulled current out of the first-stage output and oscillated near 4 MHz at ff_hot, with
   IERR swinging from 3 to 110 uA, because that loop sees the flat high-frequency gain set by the nulling
   resistor. The clamp is now a follower on EAO driven by a 1/12 replica of the V-to-I.

Clamp level high at ff_hot
   The clamp held IERR at 75 uA at ff_hot, because its level-shift PMOS mirror ran at 0.16 V source-drain. The
   mirror and follower were widened and the clamp is now 68 uA at ff_hot.

Operating point of the regulator bench
   Holding the amplifier's operating point by setting VOUT to the balance value of a sweep railed the amplifier,
   because the transfer is about 0.4 A/V there. The regulator bench now holds IERR at 30 uA with a slow servo on
   its VOUT source.

P-channel driver
----------------

Anti-deadlock pulses too wide
   The first pulses were about 9 ns wide, because the delay inverters had L = 2 um. The delay chain now uses
   L = 1 um stages, with a fast complement for the falling-edge gate, and gives about 2.5 ns at tt.

Slow turn-off of MP
   MP took about 9 ns to turn off, because the pull-up's NOR waited for MPON to come back through two
   inverters. The NOR now takes the on-level switch's gate directly.

Slow PG fall at tt
   PG fell in 20 ns at tt, because VON was still recovering from the previous gate-charge dump with a 13 pF
   reservoir and a 20 times sink. The reservoir is now 26 pF and the sink 40 times.

Switch drive short at ss_cold
   MP's source-gate voltage at full error current was 1.134 V at ss_cold with R1 of 9 um length. R1 is now
   12 um long and gives 1.169 V.

On-level switch dead at start-up
   In the whole pump at tt the first start-up stalled with VOUT at 0.9 V and every cycle missed. The
   on-level switch's gate buffer ran from a two-PMOS selector of VIN and VOUT. While VOUT was within a
   threshold of VIN neither selector PMOS conducted, and the selector node sat one well diode below VIN, at
   0.77 V. The switch then had 0.4 V of gate drive, PG fell only after CKB had fallen, and MP conducted in
   phase A together with MN. The buffer now runs from VOUT directly, which gives the switch VOUT - VON of
   drive, about 1 V during precharge and 2 V once the pump runs.

VON pull-up fired in the ringing
   The first VON pull-up was enabled by a PMOS ten times the shortfall diode against a 0.25 uA sink, so it
   fired whenever the diode carried under 25 nA. That is the on-level's own balance with CKB held high, and
   in the on-level recovery testbench (schematic, ff_hot, 1 uA of IERR) the ringing on PG grew from 8.1 to
   52.8 mV peak to peak. The enable now compares the IERR node with VIN through a sense PMOS sourced from the
   IERR node, and fires only within about 0.1 V of VIN.

VON pull-up never enabled
   In the next attempt the sense PMOS was a tenth of its reference diode instead of ten times, so it could
   not beat its sink even with the IERR node at VIN, and VON still took 843 ns to recover in the same
   testbench at ff_hot. The ratio is now 10 to 1 the other way.

Pull-up devices too far from a substrate tap
   The first layout with the pull-up failed DRC on LU.b at three points, because the seven new NMOS placed
   between XMsd and the tap before XMsink pushed the last of them more than 20 um from any tap. A substrate tap
   now sits after XMgate.

VON pull-up against the loop's phase margin
   With the VON pull-up in the driver (enabled within about 0.1 V of VIN by its sizing), the start-up at ff_hot
   with no load peaked at 2.783 V instead of 3.011 V, with a node span of 3.147 V, and no cycle was missed at
   any corner. The loop bench at ff_hot with 0.1 mA then read 44.50 deg of phase margin against the 45 deg row,
   where it had read 45.63 deg. The same bench with the pull-up removed and the amplifier's floor kept read
   45.52 deg, and with the floor removed and the pull-up kept 44.52 deg, so the pull-up acts in regulation at
   light load. A hand estimate from the gm/ID tables puts its enable window at 0.16 to 0.26 V below VIN, not
   0.1 V (design review R47). The pull-up was taken out of the driver and its layout. A window with a defined
   offset is the next attempt.

Phases and switches
-------------------

Start-up stalled on floating wells in the bench
   The on-resistance copies in the phases bench stopped with "timestep too small" because their rails
   stepped from zero under a floating well. Those rails now ramp with VIN and are read at the end of the
   transient.

Start-up stuck at 0.78 V at ss_cold
   The first VOUT detector, a VIN inverter reading VOUT, tripped one PMOS threshold below VIN, about 0.74 V. GC and GO were
   then released with 0.78 V of swing, too little to turn MC and MO on hard. The detector now trips 0.13 to
   0.23 V below VIN at every corner, and lsout and clkgen share its design.

Precharge did not hold GC low
   The level shifter's opposite NMOS still pulled down while CKA was low. The shifter inputs are now NOR gates
   with the precharge signal.

Well forward bias of 0.58 V
   The cross-coupled well selectors of MC and MO lag a fast CFT edge by about a threshold. Small switches gated
   by GC and GO now tie each well to the right terminal in each phase.

Whole pump
----------

Gate edges read against overshoot
   The first dcload runs gave no PG edge at all. PG kicks above VIN when the pull-up turns off, and the edge
   measurement took 10 and 90 % of each period's own peak, which the rising edge never reached. The high level
   is now the supply's median over the period.

Loop crossing near 5 MHz
   The first loop-gain run at tt and 1 mA still had a gain of 1.2 at 4 MHz and 27 degrees of phase margin
   there. The amplifier's nulling resistor sets the gain above the compensation zero, and it was three times
   too large for the pump's own gain. Rz is now two thirds of its first value and the Miller capacitor three
   times larger. A run with Rz at a third crossed at only 0.72 MHz at 0.1 mA, too low for the load step.

Overshoot after the load falls at the slow corner, 1.45 V and 125 C
   When the load fell from 1 to 0.1 mA at ss, 1.45 V and 125 C, the loadstep bench read 9.72 % (signoff sim on
   the circuit of commit 9f3bf64, schematic blocks with the extracted driver, as are all runs of this note). At
   1 mA the doubler was in dropout there (2.437 V before the edge) and the amplifier rested on its output clamp.
   After the edge EAO needed 0.5 to 1 us to reach its working level, and until then MP went on delivering
   full-load charge, so the output's cycle average rose to 2.674 V. Attempts, each a run of that case:

   #. A faster phase A: the clock generator's gates twice as wide and CKA's and CKB's inverters three times, a
      two-stage N-switch driver, and MN twice as wide (400 um). The pump then holds 2.50 V at 1 mA there, and
      the step read 6.45 %, at 594.9 uA of quiescent input current at tt (limit 600 uA).
   #. MC twice as wide as well: 5.09 %, at 630 uA. An added on-delay of MO: 4.69 %, at 634 uA. Both over
      the current limit, and not kept.
   #. The amplifier's second stage twice as wide, and the input pair degenerated so that its gm at 125 C
      falls by 3, with the Miller capacitor cut and the nulling resistor raised by the same ratio: EAO slews
      three times faster. 6.28 % with the 26 pF reservoir of VON, because the sink only pulls VON down and
      VON then climbs back only through MP's gate-charge dumps. With the lower gm the ceiling's leak pulled
      VOUT down by 12 to 20 mV until the ceiling's first diode was widened to 32 um.
   #. The reservoir halved to 13 pF: 4.59 %, but with 0.1 mA PG's low level alternated from cycle to cycle
      (by up to 51 mV at tt), because the 40x sink over-corrected each gate-charge dump.
   #. The reservoir at 13 pF with the sink at 30x: 4.70 % and 1 us to settle at that case, with no
      alternation at tt or ff_hot with 0.1 mA. In the CI run of commit 0da91ab PG's fall at 1 mA then took
      9.95 ns at tt and 10.1 ns at ff_hot (limit 4 ns), and 4 of the 20 driver mismatch samples at ss_cold
      missed a cycle. The model's pump transient in the copy with the planted divider fault also stopped on
      a too-small time step at tt. The slow fall was not analysed further.
   #. Attempts 1 and 3 with the 26 pF reservoir and the 40x sink: 6.28 % at that case, with PG's edges under
      1 ns at tt and ff_hot with 1 mA, and no missed cycle in driver mismatch samples 1, 3, 7, 13, 14, 18 and
      20 at ss_cold (the decks of the CI run above with this driver swapped in). In the CI run of commit
      12d2585 the loop's phase margin at ff_hot with 1 mA was 35.5 deg (limit 45 deg; 52.4 deg at tt with
      1 mA), at a crossing of 3.16 MHz. The loop bench had been run at ff_hot only with the 13 pF driver
      (47.1 deg).
   #. A pull-up on VON driven by the replica's excess over IERR (a PMOS sourced from the IERR node and biased
      through two diodes, a translinear pair with the shortfall diode), on the 26 pF driver with attempt 1:
      6.15 %. The loop's phase margin at ff_hot with 0.1 mA fell to 0.6 deg, because at light load the
      shortfall current is small and the pull-up's standing current grows as its inverse. Not kept.
   #. Attempt 1 with the reservoir at 19.6 pF: 5.68 %, and the loop's phase margin at ff_hot rose (49.0 deg
      with 1 mA, 47.2 deg with 0.1 mA), since VON's pole moved up. With 14.6 pF: 5.41 %, PG's fall at 1 mA
      0.62 ns at tt and 0.86 ns at ff_hot.
   #. Attempt 1 with the 14.6 pF reservoir, the 40x sink and attempt 3's amplifier: 4.67 %, with 47.1 deg at
      ff_hot with 1 mA, but the rejection at ss_cold with 1 mA fell from 20.50 dB (attempt 1 with 19.6 pF) to
      19.10 dB, because the degeneration cuts the pair's gm more at -40 C than at 125 C. The Miller capacitor
      cut by a further 20 % gave 44.2 deg at ff_hot with 1 mA.
   #. As the last, with the degeneration at 7.8 kOhm instead of 9.4 kOhm and the nulling resistor at 320 um
      instead of 360 um: 4.67 % and 0.95 us to settle at that case, 20.18 dB of rejection at ss_cold with
      1 mA, and 46.3 and 55.1 deg at ff_hot with 1 and 0.1 mA. In the CI run of commit 1d567c2 PG's low
      level then alternated from cycle to cycle at tt with 0.5 mA (0.642 and 0.674 V), so PG's fall read
      11.75 ns there (limit 4 ns): with 14.6 pF the 40x sink over-corrects each gate-charge dump at that load,
      as it did at 13 pF with 0.1 mA (attempt 4). That point had not been run before the CI.
   #. Attempt 10 with the sink at 30x: PG's fall 0.66 ns at tt with 0.5 mA and at most 1.07 ns at tt with
      0, 0.5 and 1 mA and at ff_hot with 0.5 and 1 mA, but the loop's phase margin at ff_hot with 1 mA fell
      to 44.5 deg (50.9 deg with 0.1 mA), since the weaker sink moves VON's pole down again. The load step
      at ss, 1.45 V and 125 C read 4.75 %.

   Attempts 7 to 11 were run on copies of the decks that signoff had written for this case and for the loop,
   psrr, dcload and driver benches, with the changed devices written in. Attempt 10 was also run by signoff
   sim on the cells themselves and by the CI run of commit 1d567c2.

   None of these is kept: the devices are those of commit 8126ae9, and the row stays in the pending list at
   9.72 %. Attempt 10 is the lead. In the CI run of commit 1d567c2 it met the step at tt, ss_cold and
   ff_hot (2.96, 2.78 and 3.62 %), the rejection at every corner and load (20.19 dB at ss_cold with 1 mA,
   where the kept circuit reads 12.81 dB) and the phase margin at every point (46.3 deg at ff_hot with
   1 mA the lowest). It needs a VON loop that does not over-correct at 14.6 pF without losing the phase
   margin at ff_hot with 1 mA that attempt 11 lost.

Faster driver
-------------

Slow latch readout
   The readout took about 1.3 ns, because a PMOS-to-NMOS mirror converter with L = 1 um fought the latch node's
   slow rise. An inverter on each falling latch node replaced it.

Slow latch recovery
   The released latch node took about 3 ns to recover, because the cross pair was 1 by 1 um into about 50 fF.
   The cross pair is now 3 by 0.4 um and the pulse 40 times its reference.

Set and clear fought
   Both latch nodes are high after every edge until the latch recovers, so the two readouts could not simply be
   swapped. The switch is now cleared from the falling DISL, and the set stack carries a series NMOS gated by
   DISL so that it is off while the clear device pulls.

MPON early
   MPON fell 1.4 ns before PG had risen past MP's threshold. MPON now senses PG through a small copy of MP.

Missed cycles at the end of the supply ramp
   The first start-up runs at tt missed the first two or three cycles after the ramp by the on-level test. VOUT
   was still precharging near 1 V, so the on-level switch, whose gate swings to VOUT, had about 0.7 V of drive
   and PG reached VON only after CKB had fallen. A second on-level switch, gated by a VIN-domain copy of the same
   set and clear terms, now carries PG during precharge, and the start-up run at tt misses no cycle.

Start-up sequence
-----------------

Flying capacitor shorted during precharge
   At ss_cold with 1 mA the supply delivered 7 to 9 mA on average and 13.5 mA at peak between 0.9 and 1.3 us,
   about four times the full-load input current. The precharge bypass let CKB run while MC and MO were held on,
   so MP and MC shorted CF in every phase B. Phase B is now enabled only once MC is off and the precharge is
   released, so CKB stays low and MP stays off while MC and MO precharge VOUT.

Runt CKB pulse at the release
   At tt with no load a CKB pulse of about 1.5 ns just after CLK rose counted as one missed cycle, because the
   precharge release was asynchronous. The release now passes through a latch that is transparent only while
   CLK is low, where CKB is low, so it cannot cut a phase short. The latch was first enabled by CKA, but CKA no
   longer runs during precharge (see the next note), so it could never have opened.

MN pulled CFT down during precharge
   At ss_cold with 1 mA, CKA kept running during precharge, so MN pulled CFB to zero in every cycle and dragged
   CFT down to about 0.2 V. MO, whose only drive is CFT while GO is low, then stopped feeding VOUT, and each
   cycle put a fast edge on CFT. Phase A is now enabled only after the release too, so CFB floats, CF takes no
   charge and CFT stays near VIN. VOUT at 1.0 us rose from 0.49 V to 0.57 V.

Cycles without an MP pulse after the supply ramp
   With MP held off during precharge, the start-up bench counts the cycles of the precharge as missed, because
   it counts from the end of the 1 us ramp. At ss_cold with 1 mA the precharge through MC and MO cannot follow
   the ramp, because both switches are below threshold until VIN passes about 1 V at -40 C. At 1.0 us VIN is
   1.444 V and VOUT only 0.49 V. Four attempts were recorded, each on the start-up bench on schematic
   transistors with 1 ns steps.

   #. Release latch and MP held off, detector ratio 4 to 1: 7 missed at ss_cold with 1 mA (the first seven
      counted cycles), 1 at tt with no load.
   #. Detector ratio 16 to 1, so the release comes earlier: 5 at ss_cold with 1 mA, 1 at tt with no load.
   #. IERR held at zero through a run signal with CKB running: 6 at ss_cold and 2 at tt. PG could not reach VON
      near VIN because the on-level switch has only VIN or an empty VOUT as gate drive. Reverted.
   #. Detector ratio 32 to 1 (offset 0.33 V at ss_cold, 0.41 V at tt, 0.56 V at ff_hot): 3 at ss_cold with no
      load, 4 with 1 mA, 1 at tt with 1 mA, 0 at ff_hot.
   #. MN held off during precharge as well (the previous note): 2 at ss_cold with no load, 4 with 1 mA, 1 at tt
      with 1 mA.

   The row stays pending with the last figures. At ss_cold with 1 mA the precharge starts at 0.60 us (VIN
   0.87 V) and the release comes at 1.175 us, when VOUT reaches 1.18 V. That takes about 1.2 nC into COUT and
   0.3 nC of load, 2.6 mA on average, and the precharge current peaks at about 4.8 mA between 1.0 and 1.1 us.
   A release before the first counted phase B would need about 3.5 mA on average from 0.6 us, while MC and MO
   in series give under 1 mA below a VIN of 1.1 V. Only a separate precharge switch from VIN to VOUT, with its
   own well selector, could do that.

   With the precharge switch (prech) and the one-shot release, one start-up run each at ss_cold with 0 and
   1 mA, tt with 1 mA and ff_hot with 0 and 1 mA, on schematic blocks with the extracted driver, missed no
   cycle. The release came at 0.928 us at ss_cold, 0.778 us at tt and 0.579 to 0.594 us at ff_hot, with VOUT
   0.04 to 0.11 V under VIN at that moment. The count was taken from the runs' wave.dat with the project's
   missed-cycle functions, because the bench's post step then still read four vectors. With the VON pull-up and
   the amplifier's floor added, signoff sim of the start-up bench missed no cycle at any of the three corners
   with 0 and 1 mA. The pull-up was then left out (VON pull-up against the loop's phase margin).

Precharge switch of 400 um behind the ramp
   On the precharge block testbench at ss_cold with 1 mA and the release forced at 0.95 us, a 400 um switch left
   VOUT 0.73 V under VIN at 0.9 us and 0.54 V at 0.95 us. The switch conducts only once VIN passes its threshold
   at about 0.87 V, and it then stays in saturation while the ramp runs ahead. At 800 um the lag was 0.157 V at
   0.9 us and 0.056 V at 0.95 us (1600 um gave 0.023 and 0.021 V). The switch is now 800 um.

Precharge well behind the supply
   On the same testbench the well of the precharge switch read 0.45 V forward at 0.52 us. Below threshold at
   -40 C neither of its ties conducts, and its capacitance to substrate, with the floating gate of the switch,
   held it down until the source junction conducted. A cap_cmim of 30 by 30 um (about 1.35 pF) from VIN to the
   well brought the figure to 0.237 V.

Detector ratio without effect on the release
   With the precharge switch, the release on the precharge block testbench at ss_cold with 1 mA came at 0.927 us
   with the detector's pair at 32:1, 16:1 and 8:1 alike. VOUT follows VIN closely by then, so the trip is set by
   the supply that the detector needs, not by its offset. The pair is 8:1, which keeps the offset small. At
   ff_hot the release comes at 0.58 us, with VIN near 0.96 V, and the pump starts before the end of the ramp.

Precharge reverse current without a direction
   The start-up testbench first averaged the precharge switch's ide as the reverse current. An operating point
   of one sg13_hv_pmos with drain and source swapped gave the same positive ide (278 uA at tt) both ways,
   because PSP reports it from the higher of the two terminals to the lower. The direction is now taken from
   VOUT less VIN. In the window of the start-up runs VOUT stays at least 0.82 V above VIN, so their figures
   are the same under both definitions.

40 MHz at full load held near 1.1 V
   With the release latch the pump no longer lifts VOUT at 40 MHz with 1 mA, at ss_cold and at ff_hot (VOUT
   about 1.13 V and 1.21 V, against 51 missed cycles but regulation at ss_cold before). After the release CKB
   waits about 8 ns for NG and GC, and CKA about 10 ns for MPON, so phase A lasts about 3 ns. The level
   shifter, supplied from a VOUT of 1.1 V, cannot pull GC down in that time, so MC never turns on, and the
   detector re-enters precharge every 0.6 us. The row is a stretch row. Three attempts on the start-up bench at
   ss_cold with 1 mA (60 cycles) gave no lift.

   #. A faster level shifter (PMOS 2 um, NMOS 8 um, GC and GO from two stages): the driver's flip fell from
      14.5 to 6.7 ns, but 58 of 60 cycles were missed, and GO turned MO on early, which raised the well
      forward bias.
   #. A larger shifter (4 and 16 um, GC's last stage 80 and 40 um): GC rose in 3.6 ns instead of 5.5 ns, and
      59 of 60 were missed.
   #. NAND4 phase gates fed by GC, GO and the latch directly, without two sense stages: 60 of 60 missed.

   Each 25 ns cycle is spent in serial waits (CKA off to GC high 4 to 5.5 ns, GC sense to CKB 2.7 ns, CKB to
   PG fall 5.5 ns, CKB off to PG rise 5.5 ns, MPON to CKA 3.3 ns), which leaves about 5 ns of MP on and 2 to
   3 ns of MN with MC on.

Well forward bias at the release
   At ss_cold the well of MO read 0.442 V forward, because lsout pulled GC from about 0.44 V to zero in 20 ns
   when the precharge began at 0.61 us, MC turned on abruptly, CFT jumped from 0.21 to 0.83 V and MO's well
   selector, barely on at -40 C, lagged. GC's pull-down is now 1 um by 1.5 um, so MC turns on over about
   120 ns, and the selector XMOA is 120 um wide (XMCA 40 um). The figure is 0.387 V at ss_cold. Four attempts
   before that did not hold.

   #. Pull-downs of GC and GO at 1 um by 4 um: GC stayed near 0.4 V and MC half on, 0.424 V.
   #. Both pull-downs at 1 um by 1.5 um and both MO selectors 40 um: 0.394 V, but the weak GO pull-down let GO
      couple up to 0.31 V and took drive from MO.
   #. XMOC at 40 um: 0.403 V at 2.5 us in normal pumping, because GO falls before CFT rises and the wide XMOC
      pulls the well toward CFT while VOUT is higher.
   #. GC's pull-down at 1 um by 2 um: 0.382 V, with one more missed cycle at ss_cold with no load.

Amplifier winds up on its clamp
   At ff_hot with no load VOUT overshot to 3.08 V in start-up, because the clamp held EAO while the Miller
   capacitor went on integrating and the first stage sat near VIN. A ceiling of two diodes below VIN now stops
   the first stage before the second stage turns off. With a first diode of 128 um the overshoot fell only to
   2.97 V, because at ff_hot the ceiling let the first stage rise about 0.3 V above its working level, and
   the amplifier took 460 ns to leave the clamp. With the first diode at 8 um the ceiling sits just above the
   working level, the amplifier leaves the clamp in about 94 ns at ff_hot (regulator bench), and the peak is
   2.887 V. The ceiling now leaks a few microamperes into the first stage at ff_hot, which moves VOUT by
   about -9 mV there. Diodes of 32 um and 16 um gave peaks of 2.935 V and 2.914 V. With IERR at zero from a
   VOUT of 2.79 V, VOUT still rises to 2.93 V over about 0.3 us, which points at the slow recovery of VON in
   the driver.

Clamp set far above the need
   The clamp stopped IERR at 2.1 times the full-load need at ss_cold and about 3 times at ff_hot, which fed
   the start-up overshoot. The clamp's V-to-I replica is now a quarter of the V-to-I, so the clamp moves by
   about 15 % over the corners. At 33 uA (ss_cold) it left MP only 1.078 V of source-gate voltage on the
   driver bench, under the 1.15 V of the switch resistance budget, and it is now 45 uA there.

First-stage floor too low
   A floor with a 1 um diode (2 uA) stopped x at 0.952 V at ff_hot on a regulator testbench step from 2.55 V to
   2.45 V, 0.18 V under its working level of 1.130 V. With a 2 um diode and a follower of 40 um it stops at
   1.005 V, and its leak moves the regulated VOUT by +1.0 mV at ff_hot, +2.2 mV at tt and +2.6 mV at ss_cold
   on the same testbench.

Rejection lost with the extracted driver
   At ss_cold with 1 mA the same psrr deck gave 21.6 dB with the schematic driver and 8.75 dB with the extracted
   one. The extracted driver needs 26.1 uA of IERR at full load there, against 22.5 uA, close to the clamp at
   33 uA. Near the clamp its follower already takes part of EAO's sink, and the amplifier's gain at 100 kHz in
   the pump measured 500 uA/V against 990 uA/V on the regulator bench. The loop gain at 100 kHz was 7.2, with
   a crossover near 0.75 MHz. Three attempts on the loop did not help.

   #. A smaller Miller capacitor with a larger nulling resistor: 10.74 dB, and the phase margin at ff_hot with
      1 mA fell to 41.7 degrees, because the smaller capacitor lowers the second pole.
   #. A narrower V-to-I resistor (regulator bench): the gain rose almost as much at the fast corners, and the
      clamp ran to 66 uA at ss_cold and 142 uA at ff_hot.
   #. A wider input pair, two and four times: the ratio of the slow to the fast corner's gain did not improve,
      and the estimated margin fell to 39 and 29 degrees.

   The clamp's replica current was then raised by a third, so the clamp is 45 uA at ss_cold and 53 uA at
   ff_hot. Rejection rose to 13.27 dB at ss_cold with 1 mA, MP's source-gate voltage at the clamp rose from
   1.078 V to 1.171 V there, and the start-up peak at ff_hot with no load rose from 2.887 V to 3.011 V. The
   rejection row stays pending.

Stalled time step in the supply-rejection bench
   psrr at ss_cold with 0.1 mA stopped with "timestep too small" at node vin at 2.36 us, at a CKB edge of the
   extracted driver. The same deck ran through with reltol at 1e-4 at 2.5 times the CPU time, and with a 10 GOhm
   shunt on every node (rshunt) at the same CPU time. The shunt is now a simulator option of every sign-off
   run and of the block benches.

Soft start
----------

The soft-start reference was designed on its own testbench and in start-up runs without the precharge switch
and the VON pull-up, then run with both, and left out. It was then taken up again without the pull-up and is in
the circuit (cell sstart). These are its attempts, each on the start-up bench or the soft-start block
testbench, on schematic blocks with the extracted driver.

Soft-start follower dead during the supply ramp
   The first soft-start reference was a follower whose input switched from FB to VREF at the release, with a
   tenfold tail until then. On its block testbench VRS stayed under 0.2 V until the release at 0.9 us at tt and
   ss_cold. The mirror's gate followed the rising VIN through its own capacitance, and at ss_cold the NMOS pair
   cannot follow FB at 0.6 V at all. VRS is now preset by switches and a capacitive copy of the divider, and the
   follower only drives VRS from the release.

Ramp capacitor dragged FB
   With the ramp capacitor switched onto FB, FB had to charge it through the divider's 250 kOhm and lagged VOUT.
   On the block testbench at ss_cold FB read 0.458 V at 0.89 us against 0.571 V from the divider ratio. A top
   capacitor from VOUT now repeats the divider's ratio. Note that at ss_cold its NMOS switch stops conducting
   once VRS passes about 0.5 V, and VRS then follows FB through the small transmission gate alone.

Reference pulled down by a repeated release
   At tt with 1 mA VOUT stayed near 1.1 V and all 200 cycles were missed (startup, schematic, plain release from
   clkgen). The release came and went several times, and each release grounded the divider copy's top plate,
   which then pulled VRS from 0.54 V to 0.35 V on the next precharge. The top plate now floats from the release
   and keeps its charge.

Amplifier starved at the preset
   With VRS preset to FB, startup at 1 mA missed 21 cycles at tt and 50 at ss_cold, and 36 at ff_hot with no
   load. VOUT stayed near 1.1 V for 1.5 to 3 us after the release. With both inputs near 0.55 V the amplifier's
   pair starves its tail at tt and ss_cold, so IERR rose too slowly to carry the load and the release was taken
   back. A kick of about 0.25 V now lifts VRS at the release. A first kick from VIN coupled VIN's ramp into VRS
   (0.41 V/us at ff_hot on the block testbench) and would have carried supply ripple, so it now comes from VREF.

Soft start against the early release
   With the precharge switch, the one-shot release, the VON pull-up and the soft start together, signoff sim of
   the start-up bench missed 14 cycles at tt with no load, 1 at tt with 1 mA, 11 at ss_cold with no load, 19 at
   ff_hot with no load and 3 with 1 mA, although the output no longer overshot (peak 2.497 to 2.523 V, dip
   2.449 V or more). In the missed cycles at tt CKB ran, but PG stayed above 1.48 V, because IERR was zero, the
   pull-up had taken VON to its zero-IERR level (about 0.94 V) and VOUT was only 1.6 V, which leaves the on-level
   switches under threshold. The release comes before the end of the supply ramp at tt and ff_hot, and VOUT
   follows the still rising VIN above the ramped target. The well forward bias also rose to 0.406 and 0.410 V at
   ss_cold. The soft start was left out, and the start-up runs with the other three changes missed no cycle. A
   supply-qualified release, and an on-level switch with drive at a VOUT near VIN, are the next steps.

Dip after the overshoot
   Without the soft start and with the VON pull-up, the output after its overshoot (2.72 to 2.78 V with no load)
   falls to 2.356 V at
   ff_hot, 2.370 V at tt and 2.390 V at ss_cold (signoff sim, start-up bench, no load). The amplifier's floor
   keeps the first stage from winding down, but the dip stayed under its row until the soft start below
   removed the overshoot.

Soft-start ramp stalled behind its mirror
   Taken up again without the VON pull-up, the soft start of the early-release attempt missed 17, 16 and 11
   cycles at tt, ff_hot and ss_cold with no load, and gave a well forward bias of 0.402 V at ss_cold, although
   the peak (2.509 V or less), the dip (2.482 V or more) and the node span (3.015 V or less) met their rows
   (signoff sim of the start-up bench). VRS stalled near 0.71 V from 0.9 to 1.3 us, because the follower's
   40u/4u load mirror had its gate pulled up with VIN through its own capacitance. FB then passed VRS, IERR fell
   to zero with VOUT near 1.7 V, and the driver's on-level switches had no drive. The follower now runs on a
   1 uA tail with a 10u/1u mirror, the ramp capacitor is about 33 um square, and the kick comes from VREF
   through a PMOS whose well is on VREF. With a kick of about 0.15 V (kick capacitor 15 um square) the
   start-up met every row at tt and ff_hot.

First pulses late at ss_cold
   With the 0.15 V kick, signoff sim of the start-up bench missed 1 cycle at ss_cold with no load and 2 with
   1 mA, and the well forward bias rose to 0.426 V at ss_cold and 0.404 V at tt with 1 mA. At ss_cold the
   release comes at 0.928 us, one clock period before the counted window. In the first period after it PG
   did not fall at all, and in the first counted period PG was still at 1.08 V 10 ns after CKB rose, with VON
   at 0.52 V. VON sat near 0.55 V because IERR was still small, and with VOUT at 1.18 V the on-level switch had
   only about 0.65 V of gate drive. The amplifier, whose pair starves while both inputs sit near 0.55 V,
   took about 0.3 us to bring IERR up. A larger kick brings IERR up sooner.

Kick too large
   With a kick capacitor of 25 um square (about 0.48 V) VOUT peaked at 2.775 V at tt with no load and then
   dipped to 2.355 V (2.365 V at ss_cold). With 21 um (about 0.34 V) every row was met at tt and ss_cold, but
   VOUT peaked at 2.744 V at ff_hot with no load and dipped to 2.356 V there (2.419 V with 1 mA). At 18 um the peak at ff_hot was
   2.512 V, but with no load the pump outran the ramp: FB passed VRS 0.35 us before VOUT reached its target,
   IERR fell to zero, and VOUT sank to 2.369 V while VRS finished its ramp and the amplifier came off its
   floor. At 16.5 um every row was met at all six points, with the first-cycle flip at ss_cold taking up to
   6.89 ns of the on-level test's 10 ns. The kick capacitor is now 17.2 um square, between the two, and the
   ramp capacitor gives up the same area so that the divider copy keeps its ratio. The soft start still lets the amplifier sit on its clamp for most of
   the ramp at ss_cold with 1 mA, which the design review's plan (R50) does not allow, and that stays open.

Stalled time step in a driver mismatch sample
   In the CI run of 2026-12-24 (commit d7b98d1) the pdrv bench at ss_cold stopped on "timestep too small" at
   node vin at 10.06 us in mismatch sample 15 of 20, so missed_mismatch had no figure there and signoff/aurlock.toml
   could not pass. The other 19 samples ran. Rerun by hand from that run's deck, the sample stopped at the same
   point with the default options and with itl4 = 50, gmin = 1e-11, or both, so it is not a Newton iteration
   limit. It ran through with reltol 5e-4 (25 % more CPU) and with a 0.1 fF shunt capacitor on every node
   (cshunt = 1e-16, 12.4 minutes for the whole run against 10.8 minutes for the failed one up to its stall). The driver bench now sets cshunt. With it sample 15 misses
   no cycle (flip 5.68 ns, vsg_full 1.161 V, clamp 46.19 uA), and sample 14 reads within 0.01 ns, 0.1 mV and
   0.03 % of its figures in that CI run. The cause inside the netlist was not found.

   In the CI run of commit c840474, with the soft start in the pump and its 1 uA branch in the bias cell, the
   same stop came back at ss_cold: in driver mismatch samples 6 (at 0.86 us) and 20 (at 8.16 us), and in the
   psrr bench with 0.1 mA (at 8.9 us), all at node vin. Rerun by hand from that run's decks, each ran through
   with a 1 fF shunt on every node (cshunt = 1e-15) and with reltol 8e-4 beside the 0.1 fF shunt, the latter
   about 12 % slower. With the 1 fF shunt sample 6 misses no cycle (flip 5.65 ns, vsg_full 1.183 V, clamp
   48.61 uA, against 5.57 ns, 1.184 V and 48.60 uA with the tighter reltol), sample 20 misses none (5.55 ns,
   1.160 V, 45.52 uA), and the psrr run gives 45.29 dB (45.84 dB). The driver and supply-rejection benches now
   set cshunt = 1e-15; the other benches ran through in that CI run and were left as they were.

   In the CI run of commit 8dd40f5, with that shunt, driver mismatch sample 1 stopped the same way at 1.41 us.
   Every stop so far came 6 to 9 ns after a CLK rise, as MP turns on and draws its current through the bench's
   1 Ohm supply resistor, on a node with no capacitance but the devices'. The driver bench now also has 100 pF
   on its supply node. Rerun by hand, sample 1 then passed its stopping point, as it did with reltol 5e-4; no
   sample was run to its end with the capacitor before the CI run that followed, which is the test of it.

   That CI run (commit 3c87827) stopped in sample 5 at 0.65 us, so neither the shunt nor the capacitor removes
   the fault; each only moves it to other samples, about one run in ten of the driver bench at ss_cold. In
   the same run the psrr bench, with its 1 fF shunt, ran through at ss_cold with 0.1 mA (45.29 dB) but stopped
   at ss_cold with 1 mA instead. The capacitor was taken out again, and the shunts stay; they remove no stop
   that the next run does not bring back elsewhere, so the cause has to be found in the netlist. The stops in
   regulation all fall 5.5 to 5.6 ns after a CLK rise (8.156, 8.156, 8.906 and 10.056 us, in driver samples 20
   and 15 and the two psrr runs), at the same point of the CKB edge, where the anti-deadlock pulse and PG's
   fall meet; that edge is where to look first. Its
   waveform shows a lead for the stops during the supply ramp (samples 1, 5 and 6): the bench holds VOUT at
   2.5 V through 10 Ohm from the start, while the precharge logic holds MC and MO on until the release, so
   about 22 mA flows from the held VOUT back into VIN through MO and MC until about 0.9 us (ss_cold samples 2
   and 3 read -22.4 mA at 0.3 us and -22.1 mA at 0.6 us). The pump itself never sees this, because its VOUT
   starts empty. A bench that lets VOUT follow VIN until the release and then lifts it to 2.5 V before the
   counted window is the next step. The stops in regulation (samples 15 and 20 at 8 to 10 us, and the psrr run)
   are not explained by it.

   The cause was then found in the output level shifters (cell lsout). Driver sample 1 at ss_cold, rerun
   from the deck of signoff sim on commit 13e13cd, stopped at 1.406 us in 28 s, and the psrr bench at ss_cold
   with 1 mA stopped at 8.156 us as in the CI run of 3c87827. With ngspice's debug output on (set ngdebug)
   every retry of the failing step printed "node vin is nan": the solution itself was NaN, and vin is only
   the first node that the convergence test reads. In both runs the last accepted points show the same
   event, the GO shifter's latch (xb, yb) half-way through its flip on a CKB edge. The PSP model has no
   voltage limiting, and a kit PMOS whose terminals were driven alone with 1 MV sines returned NaN (with
   1 kV and 10 kV it stopped without NaN). In the transient loop of ngspice's public source a step that
   fails to converge is retried, with a smaller step, from the last Newton iterate rather than from the
   last accepted point, so one wild iterate poisons every retry. The
   latch flip is where a wild iterate comes from: with 0.4 um PMOS its regeneration time (about 15 fF over
   a gm of roughly 0.1 mS, some 0.15 ns, estimated by hand) is shorter than the 0.3 to 1 ns steps taken
   there, so the implicit step has more than one root and Newton can jump far between them. A shunt or a
   tighter tolerance only makes such a step rarer.

   The rate was measured on the first 0.95 us of the driver bench at ss_cold (the supply ramp and the
   release, 12 s of CPU a run; plain ngspice on the decks of signoff sim, extracted driver and schematic
   blocks), in two sets of 96 runs: sample 1 with rshunt stepped by 0.0137 % a run, and
   the mismatch seeds 2 to 97, each with the 1 fF node shunt of the bench at the time. The original
   netlist stopped in 6 of 192 runs: five with a shifter latch mid-flip (GO's in three, GC's in two), and
   one at the release in the driver's own VOUT-domain latch (swg, swgb). Measured on the same 192 runs,
   CPU time a run as the mean of each set's runs, eight at a time on the 8 cores:

   =============================================  ===========================  ==========
   change                                         stops                        CPU a run
   =============================================  ===========================  ==========
   none (all latch PMOS 0.4 um long)              6 (5 shifter, 1 driver)      12.2 s
   20 fF on the GO latch nodes only               2 (1 GO, 1 GC)               not timed
   reltol 5e-4                                    2 (GO)                       15.4 s
   trtol 3                                        1 (GO)                       15.8 s
   both PMOS of each latch 1 um long              1 (GO)                       11.7 s
   both PMOS of each latch 2 um long              0                            12.7 s
   input-side PMOS 2 um long, partner 0.4 um      2 (1 GO, 1 GC)               12.0 s
   the same with reltol 5e-4                      0                            15.8 s
   input-side PMOS 4 um long, partner 0.4 um      0                            12.2 s
   =============================================  ===========================  ==========

   With both PMOS 2 um long the pull-up of the output side is slow: in a run of the shifter alone the
   turn-on edges of GC and GO came 1.3 to 1.7 ns later, and psrr at ss_cold with 1 mA, where the doubler
   is in dropout, read -2.87 dB against 13.04 dB (signoff sim, schematic). The latches now have the 4 um
   input-side PMOS and the 0.4 um partner, which moves the turn-on edges by 0.08 to 0.13 ns and the
   turn-off edges by 0.12 ns in the same block run, and the 1 fF node shunt is out of the driver and psrr
   benches again. The stop rate of the changed latch is measured only on these 192 ramp runs; the runs
   in regulation are the driver's 20 mismatch samples and psrr at ss_cold, in signoff sim and in CI. The
   driver's latch keeps its 0.4 um PMOS, because the driver is drawn and extracted. A third set of 96
   ramp runs (seeds 98 to 193, changed latches, no node shunt) stopped once, again in the driver's latch
   at the release, as pug rose against the full VOUT that the bench held from the start.

   The driver bench now lets VOUT follow the supply until the end of its ramp, as the precharge switch
   does in the pump, and lifts it to 2.5 V over the seven cycles that end two cycles before the counted
   window. That removes the 22 mA back into VIN and the latch flips against a full VOUT during the ramp.
   Rerun on the first 1.6 us with the changed latches and the mismatch seeds 2 to 97, no run stopped. At
   ss_cold the nominal run reads the same figures as with the held VOUT to 0.001 ns, 0.1 mV and 0.001 uA of
   the clamp (flip 5.529 ns, vsg_full 1.171 V, clamp 46.70 uA), and the floor current at the start of the
   window 0.24 uA against 0.39 uA (signoff sim, extracted driver). With the held VOUT and the changed
   latches, the 20 mismatch samples and the nominal run at ss_cold all ran through and missed no cycle
   (flip 5.38 to 5.87 ns, vsg_full 1.139 V or more), and psrr at ss_cold ran through at both loads (12.81 dB
   with 1 mA, 45.55 dB with 0.1 mA).

   In the CI run of commit 8126ae9, with both changes, every run of signoff/aurlock.toml and
   signoff/pdrv.toml ran through: the 20 driver samples at ss_cold miss no cycle, and psrr gave a figure at
   every corner and load. That is one CI run: with the ramp runs above it bounds the stop rate but does not
   show it to be zero, and the driver's own latch is the one place where a stop was still seen (at the
   release, with the old bench).

Measurements
------------

Precharge reverse current read as a missing unit prefix
   ``make startup CORNER=tt AT=iload=1e-3`` ended in an error with every figure in range, because at tt the
   precharge switch's reverse current is 4.3e-05 uA (43 pA) and sign-off took so small a figure for one
   printed without its unit prefix, so precharge_reverse read as not measured. With all three corners the
   ff_hot figure (0.077 uA) hid it. The figure is printed in uA, and the start-up bench now lists it as
   printed (as_printed), so the main command exits 0 (signoff sim at tt with 1 mA on commit fd2f3dc).

No figure at a pulse-skipping point
   dcload at ff_hot with no load gave no figure at all, although the deck printed vout_min = 2.272 V, because
   the dead-time measurement stopped on periods without an MP edge. Periods without an edge are now skipped and
   counted, and a figure whose event never happens in the window is left out with its reason, so that row reads
   as not measured while the output figures stand.

Load step on a falling output
   With 0.1 mA from 3 us, the load-step bench at ff_hot drifted by 189 mV over the 2 us before the first edge,
   because the start-up overshoot falls at only about 0.1 V/us at that load. The bench now holds the full load
   through start-up and eases it to 0.1 mA between 2.5 and 3 us, and the drift before the first edge is
   -0.30 mV (step deviation 4.98 %).

Charge test at the foot of the ramp
   In the CI run of 2026-12-23, samples 11 and 18 of the driver's mismatch run each read one missed cycle by the
   phase-B charge test alone. The flagged cycle was where MP's charge crosses zero at the foot of the IERR ramp
   (0.001 pC against a median of its neighbours of 0.006 pC). A straight line through the neighbours in place
   of their median cleared those cycles but flagged the knee where MP leaves subthreshold, where the charge
   grows twentyfold in five cycles. Each cycle is now held against the smaller of the two predictions, and the
   twenty waveforms of that run read 0, with known-answer tests for both shapes.

Load eased off during start-up at ss_cold
   In the same CI run the load-step bench drifted by 30.3 mV before the first edge at ss_cold, because the load
   was eased from 1 mA to 0.1 mA at 2.5 to 3 us while VOUT was still rising, and the output overshot to 2.71 V.
   Easing it over 3.5 to 4.5 us with the first edge at 7 us left -1.025 mV at ss_cold and 1.586 mV at ff_hot.
   With the first edge at 7.5 us the drift is -0.082 mV at ss_cold, 0.0075 mV at tt and -0.169 mV at ff_hot
   (step deviation 4.00, 4.04 and 4.98 %), from signoff sim of the loadstep bench at each corner (schematic
   with the extracted driver).

Anti-deadlock fault lost with the extracted driver
   The planted slip that disconnects the anti-deadlock pulse is a patch to the driver's schematic. Once every
   bench simulated the extracted driver, the patch no longer reached the simulated netlist, and under a fault
   the pdrv bench could not read VON, an unlabelled net of the layout. The fault was not caught. The patch now
   makes the slip in the schematic and carries it into layout/pdrv.py (the pulse switches drawn onto tracks of
   their own), so the patched layout still matches its schematic and the extracted driver runs without the
   pulse. On that copy the pdrv bench at tt then stopped in its post, which refused a median cycle with no
   phase-B charge. Such a driver has left MP off, so every cycle now counts as missed, with a known-answer test.
   The post then read missed = 200 on that run's waveform (signoff sim of the pdrv bench at tt on a patched
   copy, extracted driver, with the layout rebuilt by hand). In the next CI run (commit dff615d) the fault
   still stopped on "no such vector xpdrv.von". The fault entry had no build step, so sign-off's copy kept the
   clean layout against the patched schematic, and in such a run it names only the nets labelled in the top
   cell. VON was then labelled beside the ports, and a run of the faults alone on a copy read missed = 0 at
   every corner, because the layout was still the clean one. The entry now rebuilds the layout with make
   layout, and the CI run of commit 80bfc4c read missed = 200 at tt, ss_cold and ff_hot.

Model
-----

The figures in these notes come from signoff sim of the model bench and plain ngspice runs of its decks with
the same header and netlists, during design, on schematic blocks with the extracted driver, unless a note
names another run.

Lost charge counted over the whole cycle
   The first ripple model counted everything that the blocks draw from VOUT over a cycle, with the
   back-charge, as lost charge (9.96 pC at tt), and gave 38.77 mV of ripple at 1 mA against the transistors'
   36.86 mV. About 1.4 pC of it is drawn while MP and MO both conduct, where it only slows the rise of VOUT. The
   phase deck now splits the draw at that overlap, and only the part outside it adds to the ripple.

Back-charge taken from the switches' pin alone
   The second model took the back-charge as the positive part of the current in the switches' VOUT pin. It read
   3.4 % high at ff_hot with 1 mA and 6.4 % high with 0.5 mA, because charge comes back into VOUT through that
   pin as GO and GC move. The lost charge is now the net charge of all four VOUT pins of the phase deck
   (switches, lsout, pdrv and clkgen) from MO off to the next MP on, 7.83, 8.04 and 6.86 pC at tt, ss_cold and
   ff_hot. A charge balance of the dcload waveforms of the CI run of 2026-12-24 gives 7.83, 8.04 and 6.68 pC.

Edge order of the phase deck
   The phase deck's first check of the switch edges expected MN to turn on before MC. At tt MC turns on 0.11 ns
   earlier, so the check stopped the run. Each break-before-make pair is now checked on its own.

Phase deck too slow
   With a 0.1 ns step and 60 cycles the phase deck took 166 s of CPU at tt. A 1 ns step and 40 cycles gives the
   same edges within 0.04 ns and the same charges within 0.5 % in 86 s.

MP is not a resistor in phase B
   The doubler's equations treat MP as a resistor, so the model's phase-B current decays as an RC (3.47 to
   2.11 mA at tt from 11 to 26 ns into the cycle). The transistors' current stays nearly flat there (2.71 to
   2.96 mA, from COUT's slope in the dcload waveforms of the CI run of 2026-12-24), because MP works near
   saturation. The ripple is unaffected, since in both the current stays above the load until MO turns off.
   The doubler's output resistance and its gain from MP's conductance carry this error, and with them the
   model's loop gain and rejection. It is kept as a known limit of the model.

Supply tone of 1 MHz over one period
   A psrr run at 1 MHz with one tone period gives no figure, because its window is 1 us less a rounding error
   and the drift needs 20 whole clock periods. The 1 MHz point of the rejection plot was run over two periods.

Operating points of the open regulation path
   The path from FB to MP's conductance has several hundred S/V of DC gain, so FB must sit within a fraction of a
   microvolt of its level, and ngspice goes on from an operating point that it gave up on as if it had converged.
   The first decks read 0.84 mS where 2 to 3.5 mS was expected at tt. Printing with echo kept only six digits, and
   at the default reltol of 1e-3 the transient's operating point stood apart from .op, so the path drifted by 0.6
   mV/us at ss_cold. A DC servo on MP's current (a controlled source into a 1 kF to 1 MF capacitor) did not
   converge at tt and 10 mS for any servo resistance from 30 Ohm to 20 kOhm. The decks now print with print, run
   at reltol 1e-5, refuse a log with "source stepping failed", and try the sweep's node voltages, the deck's own
   nodeset and none as starts, at the input and 0.2 uV either side. A level that still finds no operating point is
   left out, and at least three must remain. In signoff sim at commit 72d9379 the levels from 0.7 to 2 mS were
   left out at ff_hot, where the on-level generator oscillates, and the model bench met both of its rows at every
   corner.

Divider ratio at the operating point
   The divider's deck first ran with the whole path at the full-load operating point, and at ff_hot and then at
   tt its operating point did not converge. The ratio does not depend on the path's state, so the deck now
   holds the divider with the amplifier and V-to-I as its load and leaves out the driver's latch.

MP's conductance read at 50 mV
   With MP's conductance read at 50 mV across it, the path's floor at zero IERR was 0.8 mS at ff_hot, and the
   model's doubler, which treats MP as a resistor, took so much charge through that floor that the model's
   output with no load read 2.768 V against 2.4946 V on transistors. MP works near saturation in phase B, so
   its current at the voltage that phase B starts from, 2 VIN less the output, is what sets the charge. The
   decks now read the conductance there, and the model reads 2.4927 V at ff_hot with no load.

On-level generator rings with CKB held high
   At ff_hot, with CKB held high and IERR under about 1.3 uA, the driver's on-level generator oscillates near
   1.3 MHz (10.5 mV peak to peak on PG) in the path deck, and its gain carries a resonance near 2 MHz at the
   higher levels. This was seen in the model's path deck only. Whether the pump shows it, for example in the
   30.9 mV of ripple at ff_hot with no load against 8.2 mV at ss_cold, was not checked.
