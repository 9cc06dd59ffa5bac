* epigap_startup: kick into the replica until the core and the replica conduct

.subckt epigap_startup VDD VSS KICK A SENSE PWRDN

* Weak pull-up on the enable node, about 0.1 uA: five long PMOS in series, gates at VSS, and
* the power-down series device
xmu1 U1 VSS VDD VDD sg13_hv_pmos w=0.3u l=50u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmu2 U2 VSS U1 VDD sg13_hv_pmos w=0.3u l=50u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmu3 U3 VSS U2 VDD sg13_hv_pmos w=0.3u l=50u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmu4 U4 VSS U3 VDD sg13_hv_pmos w=0.3u l=50u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmu5 U5 VSS U4 VDD sg13_hv_pmos w=0.3u l=50u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Power-down opens the pull-up at EN and clamps EN, so the kick stays off while PWRDN is high.
* The series device sits at EN rather than at VDD, so only its own off current flows into the
* clamp and the chain above it stays charged to VDD for the wake-up.
xmus EN PWRDN U5 VDD sg13_hv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmclamp EN PWRDN VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Release: both sense devices on pull EN low. Their gates sit at one VBE, so they
* are wide enough to beat the pull-up in weak inversion at ss and -40 C.
xms1 EN A SM VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xms2 SM SENSE VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Kick: source follower from VDD into the QA diode, long L limits it to a few uA
xmk VDD EN KICK VSS sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* EN follows a fast supply ramp, so the kick is on before the mirror can start
xcen VDD EN cap_cmim w=5u l=5u

* Inner nodes of the pull-up, held to VDD like EN. On its own each node is a small junction,
* and when the device above it turns on in a ramp, the quasi-static model takes about half of
* that 50 um channel's charge from it. The node then falls to about -5 V and snaps back later,
* which stalled power-ups at QA (doc/failures/mismatch-powerup-stall.md).
xcu1 VDD U1 cap_cmim w=5u l=5u
xcu2 VDD U2 cap_cmim w=5u l=5u
xcu3 VDD U3 cap_cmim w=5u l=5u
xcu4 VDD U4 cap_cmim w=5u l=5u

.ends epigap_startup
