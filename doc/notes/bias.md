# Bias: replica, mirror and start-up

The replica sets the current of the whole macro. QA (one cluster of eight units) is a diode and
QB (ten clusters) runs with RB in its emitter, so with equal branch currents
I = VT ln 10 / RB. RB is 6 rppd units, half of R3's 12, which makes the replica current track
IC2 over process and temperature. The PMOS diode MD sits on QB's branch. The mirror copies its
current 1:1 into QA's branch and 13:1 into VREF, so I0 is about 22 uA at tt.

Both replica collectors have hv NMOS cascodes. MNA is diode-connected above QA, so its drain NA
is VBE plus one VGS, and MNB takes its gate from NA. MNB therefore holds QB's collector at QA's
(VCE of 0.57 V against 0.62 V at tt), and no npn13G2 of the replica sees more than about 0.75 V even at
3.6 V. QB's collector node is brought out as SENSE.

The PMOS side uses units of 12.8/5.6 um. The gm/ID table first gave 9.1/4 um (gm/ID near 8),
which matched well enough, but its flicker noise dominated the output noise at ff_hot
(159 nV/rtHz of 212 at 1 kHz). Doubling the area at the same W/L brought the total to
183 nV/rtHz there. The fixed-seed mismatch run in char/mirror_match.py gives 0.71 % sigma on the
1:1 copy and 0.51 % on the 13:1 output at this size. The copies have cascodes (5.7/0.5 um on
the 1:1 copy, one 20/0.5 um device on the output, in its own well tied to its source so that its
drain junction does not couple VDD into VREF). The cascode gates come from PC, a long PMOS diode
(0.5/10 um) whose current is a quarter of the replica's, sunk by two npn13G2 units with an hv NMOS
cascode in the replica. A 10 by 10 um MIM capacitor holds PG to VDD, so the mirror gates follow a
fast supply ramp.

## Start-up

At power-up the enable node EN follows VDD through a small MIM capacitor and a weak pull-up (five
0.3/50 um PMOS in series, gates at VSS, about 0.1 uA). With EN high, a long NMOS follower
(0.5/10 um) drives current from VDD into NA. That lifts MNA and QA, opens MNB, and QB pulls
current through MD, so the mirror starts. Two 4/1 um NMOS in series, with their gates on the
core's node A and on SENSE, pull EN low once both the core and the replica conduct, and the kick
turns off. The kick never passes through the mirror, so it is not multiplied into VREF. A sixth PMOS in series at EN and a clamp from EN to VSS, both gated by PWRDN,
hold the kick off in power-down (doc/notes/wake.md).

## Ports that differ from the first plan

| Cell | Change | Reason |
|---|---|---|
| epigap_replica | no KICK port | the kick goes into NA, see doc/failures/replica-deadlock.md |
| epigap_replica | no VDD port | nothing in the replica connects to VDD |
| epigap_replica, epigap_mirror | PC port added | the wide-swing cascode bias needs a current sink, which is an npn copy in the replica |
| epigap_mirror | no NB port | the diode device's drain PD is the replica's NB, joined in epigap_bias |
| epigap_mirror | VSS and PWRDN ports added | the power-down inverter, the PG switch and the VREF pull-down (doc/notes/wake.md) |
| epigap_startup | PWRDN port added | the EN clamp and the pull-up's series device |

## Operating point at tt

From the op bench of `signoff run signoff/epigap.toml` (schematic, tt, 3.3 V, 27 C, code 4),
highest values over the power-up and hold:

| Figure | Value |
|---|---|
| VREF | 1.043 V |
| VCE of Q1 (node A) | 0.682 V |
| VCE of Q2 | 0.535 V |
| VCE of QA | 0.624 V |
| VCE of QB | 0.570 V |
| VCE of the cascode-bias sink | 0.646 V |
| EN at the end of the run | 0.011 V |
| supply current | 25.9 uA |
