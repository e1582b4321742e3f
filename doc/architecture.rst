Architecture
============

Aurlock is a single-branch voltage doubler. One 300 pF flying capacitor (CF) and a 1 nF output capacitor (COUT),
both cap_cmim, sit outside the core. Every core device is sg13_hv, because CF's top plate reaches twice VIN.

Operation
---------

The pump runs in two non-overlapping phases of the 20 MHz clock.

.. list-table::
   :header-rows: 1

   * - Phase
     - Clock
     - Switches on
     - Action
   * - A, charge
     - CLK low, CKA high
     - MN (CFB to VSS), MC (VIN to CFT)
     - CF charges to about VIN
   * - B, transfer
     - CLK high, CKB high
     - MP (VIN to CFB), MO (CFT to VOUT)
     - CF's bottom plate is lifted and CF tops up COUT

Regulation acts on MP alone, in current mode. The error amplifier compares the divided output with VREF, and the
V-to-I converter turns its output into the error current IERR. The P-channel driver sets MP's on-level
VON = VIN - IERR R1 - VSG(replica), where R1 (rppd) and a diode-connected 1/100 replica of MP carry IERR, so MP
mirrors IERR in phase B (A novel charge pump drive circuit for power MOSFETs, section 3.1). MN, MC and MO are
driven fully on and off.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Function
   * - bias
     - VIN VSS IBIAS IEA ILAT IBUF IADL ISS
     - NMOS master for the bench's 10 uA, PMOS sources of 10, 4, 10, 5 and 1 uA into the tails
   * - fbdiv
     - VOUT FB VSS
     - rhigh divider, FB = 0.48 VOUT, feed-forward capacitor across the upper leg
   * - sstart
     - VIN VSS VOUT VREF FB REL VRS ISS
     - soft-start reference VRS: preset to FB until the release, kicked about 0.2 V above it at the release, then
       ramped by a 1 uA follower into about 2.3 pF until it meets VREF
   * - ea
     - VIN VSS VREF FB EAO IEA
     - two-stage Miller amplifier, NMOS input pair, first-stage ceiling and floor against wind-up, output clamped at
       45 to 53 uA of IERR through a quarter-scale replica of the V-to-I; its reference input is VRS in the top cell
   * - vi
     - VIN VSS EAO IERR
     - PMOS follower with rppd to VIN, a bleed on the mirror diode, and one NMOS mirror
   * - pdrv
     - VIN VSS VOUT CKB IERR PG MPON ILAT IBUF IADL
     - on-level generator, latch with its anti-deadlock block, output stage, MP's state MPON
   * - antidl
     - VIN VSS CKB DISL DISR IADL
     - edge detector on CKB and pulse-gated mirrors into the latch's discharge nodes
   * - ndrv
     - VIN VSS CKA NG
     - tapered inverter chain
   * - clkgen
     - VIN VSS VOUT CLK MPON NG GC GO CKA CKB REL
     - input buffer, break-before-make from MPON, NG, GC and GO, and the one-shot precharge release REL
   * - lsout
     - VIN VOUT VSS CKA CKB REL GC GO
     - two level shifters into the VOUT domain and their buffers for MC and MO
   * - switches
     - VIN VSS CFB CFT VOUT PG NG GC GO
     - MP, MN, MC and MO, the wells of MC and MO on selectors of their higher terminal
   * - prech
     - VIN VSS VOUT REL
     - 800 um precharge PMOS from VIN to VOUT, its gate shifter into the VOUT domain and its well ties

The top cell aurlock (VIN VSS VOUT CFT CFB CLK VREF IBIAS) only wires these cells.

P-channel driver
----------------

The driver has three parts. The on-level generator holds VON with a sinking buffer and a 26 pF reservoir
capacitor while PG dumps MP's gate charge onto it each cycle. The latch is cross-coupled, with diode-connected
PMOS loads as its level-shift and clamp pair, and runs from a tail of only 4 uA. The output stage pulls PG to VIN
with a PMOS and connects PG to VON with an NMOS switch, with break-before-make between the two.

The sinking buffer only pulls VON down. When IERR falls to zero, for example as VOUT passes its target during
start-up, the replica is left overdriven and VON recovers only through the gate-charge dumps, with a time
constant of about 0.7 us, so MP goes on pumping. Before the soft start this let VOUT overshoot to about 3.0 V
at ff_hot with no load. A VON pull-up enabled while the IERR node sits close to VIN removed that overshoot, but it also acted in
regulation at light load and cost the loop 1.1 deg of phase margin at ff_hot with 0.1 mA, so it is not in
the circuit (see the design failures).

The NMOS switch's gate swings from VSS to VOUT. It is one side of a ratioed level shifter into the VOUT domain,
set from the latch state only while the pull-up is off and cleared from the latch node that the pulse pulls down.
With VIN on its gate the switch would see only MP's own source-gate voltage and stay off at light load. During
precharge, when VOUT is still below VIN, that gate reaches only VOUT. A second switch in parallel, gated by a
VIN-domain copy of the same set and clear terms, then carries PG to VON. A selector of the higher of VIN and VOUT was tried
first and stalled start-up (see the design failures). The pull-up stays in the VIN domain.

MPON is high while MP is on. Its falling edge comes from a small copy of MP that senses PG, so MPON falls only
once PG has passed MP's threshold and clkgen cannot turn MN on while MP still conducts.

At 20 MHz a 4 uA tail cannot flip the latch on every edge. On each edge of CKB the anti-deadlock block mirrors
a pulse of about 2 ns and 40 times its 5 uA reference (about 200 uA) into the discharge node that must fall.
The pulse never enters the on-level path.

Clock phases
------------

Phase B (CKB) starts only after MN is off (NG low) and MC is off (GC high). Phase A (CKA) starts only after MP is
off (MPON low) and MO is off (GO high). GC and GO swing in the VOUT domain and are read by VIN-supplied gates.

Start-up
--------

While VOUT is empty, the precharge switch in prech connects VIN to VOUT with its gate at VSS, so its source-gate
voltage is VIN. In the start-up runs on schematic blocks with the extracted driver, VOUT was 0.04 to 0.11 V
under VIN at the release. GC and GO are held low at the same time, so MC and MO add their share. Both phases
are held off, so MP never shorts CF through MC and MN never pulls CFT down.

Because the release comes before the end of the supply ramp at tt and ff_hot, VOUT then falls behind the still
rising VIN until the pump lifts it (up to 0.41 V under VIN, at 0.81 us, at ff_hot with 1 mA). The precharge
well is tied to VOUT by then, so its source junction at VIN is forward-biased by nearly that difference. A
release qualified by the supply level, for example VIN against VREF, would move it to the end of the ramp at
every corner.

A VOUT detector in clkgen ends the precharge. Its 8:1 pair trips a little below VIN, but with the precharge
switch the trip is set by the supply that the detector needs to work, about 1.34 V at ss_cold (0.93 us into
the ramp) and about 0.95 V at ff_hot (0.58 us). Its output passes through a latch that is transparent only
while CLK is low, where CKB is low, so the release cannot cut a phase short. The release is one-shot. Once REL
is high it holds the detector's output high, so a sag of VOUT never returns the pump to precharge.
Slower supply ramps (5 us and longer), and VREF or IBIAS applied after VIN, fail at the slow corner with 1 mA:
the release trips as soon as the detector works, near a VIN of 0.95 V where the pump cannot run at -40 C, it
never returns to precharge, and the pump does not start (runs named in the datasheet's Operating conditions).

REL then takes the precharge switch's gate to VOUT through a level shifter and ties its well to VOUT. Before the
release the well is tied to VIN, which is the higher terminal during precharge, and a capacitor of about 1.3 pF
to VIN keeps it up with the supply while neither tie conducts at -40 C. REL also ends lsout's hold on GC and GO
in the same CLK-low phase, so MC and MO are never held on together while the pump runs. A separate detector in
lsout, as used before, could hold them on again after a sag and short CF's top plate to VIN in phase B.

After the release the amplifier compares FB with VRS, the soft-start reference of sstart, and not with VREF.
Until the release VRS is held on FB by a transmission gate, and a capacitor from VOUT repeats the divider's
ratio on VRS, so FB's 250 kOhm never carries the ramp capacitor. The amplifier is then balanced. At the release
a capacitor whose lower plate is lifted from VSS to VREF kicks VRS about 0.2 V above FB, which lifts IERR fast
enough that the driver's on-level switches have drive in the first cycles at ss_cold, where the release comes
only 0.07 us before the counted window. A 1 uA follower then ramps VRS at 0.38 V/us (ss_cold) to 0.53 V/us
(ff_hot) until its pair balances at VREF, about 1.3 us after the release, and stays there, less its offset.
That offset adds to the output's DC error: about -1.75 mV at ss_cold from the pair's unequal drain voltages
and about 1.75 mV at one sigma from mismatch, so -3.6 mV and up to 11 mV at three sigma at VOUT (a hand estimate of the
design review, R53).
The kick is set between two failures (see the design failures): a smaller one missed the first cycles at
ss_cold, a larger one let the pump outrun the ramp at ff_hot. The soft start does not keep the amplifier off its
clamp: at ss_cold with 1 mA the pump cannot follow the ramp and IERR stays on its clamp for most of it, and at
ff_hot the pump outruns the ramp and IERR falls to zero for a while before the ramp ends.

The first stage has a ceiling and a floor. The ceiling stops x before the second stage turns off while the
output clamp holds EAO. The floor, a PMOS diode below VIN shifted up by one NMOS VGS, stops x about 0.13 V under
its working level (ff_hot) while VOUT is above its target and IERR is zero, so that IERR restarts without first
recharging the Miller capacitor through the whole swing. Without the soft start the amplifier sat on its clamp
until VOUT passed its target, VOUT overshot to about 3.0 V at ff_hot with no load and then dipped under its
window.
