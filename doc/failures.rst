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

Phases and switches
-------------------

Start-up stalled on floating wells in the bench
   The on-resistance copies in the phases bench stopped with "timestep too small" because their rails
   stepped from zero under a floating well. Those rails now ramp with VIN and are read at the end of the
   transient.

Start-up stuck at 0.78 V at ss_cold
   The first VOUT detector, a VIN inverter reading VOUT, tripped near VIN - |Vtp|, about 0.74 V. GC and GO were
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
