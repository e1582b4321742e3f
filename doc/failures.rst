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
