.subckt bias VCC VSS VMIR VB_PAIR VGN

* REFERENCE CORE
* Brokaw cell. The loop holds Q1 and Q2 at equal collector current, so
* VBG = Vbe(Q2) + 2 (R1/R2) V_T ln 8. The kit's Vbe falls only 0.9 mV/K, so the
* flat point is near 1.07 V rather than the textbook 1.2 V.
XQ1 xq vbg e1 VSS npn13G2 Nx=8 ; 8:1 emitter ratio, V_T ln 8 = 54 mV
XR2 e1 e VSS rppd w=1u l=3.58u b=0 ; 1.0 kohm, 54 uA per side
XQ2 d2 vbg e VSS npn13G2 Nx=1
XR1A e r1 VSS rppd w=1u l=3.58u b=0 ; R1/R2 = 2.6 sets the zero of the I x R drift
XR1B r1 r2 VSS rppd w=1u l=3.58u b=0
XR1C r2 VSS VSS rppd w=1.67u l=3.58u b=0 ; 0.6 kohm, so R1 = 2.6 kohm
XMP1 xq d2 VCC VCC sg13_hv_pmos w=200u l=0.5u ng=20 ; wide, so |Vgs| stays near Vth at ss_cold
XMP2 d2 d2 VCC VCC sg13_hv_pmos w=200u l=0.5u ng=20
XCC vbg x cap_cmim w=48.3u l=48.3u ; 3.5 pF Miller, core loop crosses near 8 MHz

* LOOP BREAKS
* Each loop passes exactly one of these 0 V sources, where the loop-gain benches
* inject. Every path round a loop passes it, except the local loop that a Miller
* capacitor closes round its own stage (CC round M3 and R_L, CM round QR and QC).
VLOOP_CORE xq x 0
VLOOP_HELPER mpo VMIR 0

* REFERENCE CURRENT
* Every rppd here has the 3.58 um length of R_C, so the contact heads are the same
* share of each resistor and I x R_C does not move with the sheet corner.
XM3 vbg x VCC VCC sg13_hv_pmos w=200u l=0.5u ng=20 ; 99 uA into R_L at tt
XRL1 vbg rl1 VSS rppd w=0.5u l=3.58u b=0 ; R_L = 10.9 kohm in six units
XRL2 rl1 rl2 VSS rppd w=0.5u l=3.58u b=0
XRL3 rl2 rl3 VSS rppd w=0.5u l=3.58u b=0
XRL4 rl3 rl4 VSS rppd w=0.5u l=3.58u b=0
XRL5 rl4 rl5 VSS rppd w=0.5u l=3.58u b=0
XRL6 rl5 VSS VSS rppd w=1u l=3.58u b=0 ; trims the unit sink to 0.5 mA at tt

* START-UP
* With the core off, d2 sits at VCC, MS3 is off, MS2 holds s low and MS1 feeds VBG.
* Once Q2 conducts, MS3 pulls s to VCC and MS1 turns off.
XMS1 kick s VCC VCC sg13_hv_pmos w=20u l=1u ng=2 ; lifts VBG past 0.8 V by 1.2 V of supply at ss_cold
XRS kick vbg VSS rppd w=0.5u l=9.5u b=0 ; 5 kohm caps the kick, so that VBG does not overshoot and bounce
XMS2 s VCC VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 ; weak pull-down, 1 to 2.5 uA
XMS3 s d2 VCC VCC sg13_hv_pmos w=40u l=0.5u ng=4 ; 1/5 copy of Q2's current

* MIRROR BASE LINE
* QC holds QR at a Vce that follows the driver sinks' (VCC less a Vbe), because
* self-heating gives the sinks about 10 %/V of output conductance. MPS, MPD and MPO
* then supply the base current of the 13 units on VMIR, which a diode alone would take
* from the reference.
XMR c xslow VCC VCC sg13_hv_pmos w=1000u l=0.5u ng=100 ; 5 x M3
XQC c vbc cr VSS npn13G2 Nx=1 ; cascode, at QR's current
XQR cr VMIR VSS VSS npn13G2 Nx=1 ; reference for the unit sink
XRPD VMIR VSS VSS rppd w=0.5u l=50u b=0 ; 26 kohm bleed keeps MPO on
XCM c VMIR cap_cmim w=115u l=115u ; 20 pF Miller round QR and QC, helper loop crosses near 25 MHz
XCV VMIR VSS cap_cmim w=81.6u l=81.6u ; 10 pF decoupling of the base line

* HELPER
* MPO mirrors MPD, which carries what MPS leaves of MNQ's current, so MPO can never
* exceed twice MNQ's current and has none before the core runs.
XMPS q c VCC VCC sg13_hv_pmos w=100u l=0.5u ng=10 ; wide, so c sits high enough for QC
XMNQ q VGN VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1 ; MNR / 2, so MPO is capped at one M3
XMPE gated lowsupply VCC VCC sg13_hv_pmos w=240u l=0.5u ng=24 ; carries MPO, MPD and MPDC, up to 2.2 M3, with under 0.1 V of drop at ss_cold
XMPD q q gated VCC sg13_hv_pmos w=28u l=0.5u ng=7 ; 4 um fingers, so q stays high enough for MNQ
XMPO mpo q gated VCC sg13_hv_pmos w=56u l=0.5u ng=14 ; 2 x MPD, the sinks need 41 to 51 uA

* LIMIT ON C
* While QR is still off, MR and CM pump c far above its working point, and the helper
* cannot take over before CM is slewed back. MPDC, 2.5 times MPD, is compared with twice MNQ, so
* MNCL pulls c down once MPS carries less than 0.2 of MNQ's current. MPO is then held
* at 0.72 M3, 1.3 times what the sinks need at ss_hot and more elsewhere.
XMPDC clamp q gated VCC sg13_hv_pmos w=40u l=0.5u ng=10 ; MPD / 0.7
XMNCS clamp VGN VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1 ; copy of MNQ
XMNCL c clamp VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4 ; sinks all of MR, 0.5 mA, while QR is off
XCCL c clamp cap_cmim w=18.3u l=18.3u ; 0.5 pF Miller round MNCL

* HELPER RELEASE
* MPE keeps MPO off until the supply clears the helper's own headroom (QC's base drop,
* its Vbe and QR's Vce, near 1.5 V at ss_cold), below which QC starves, c sits at the
* rail and MPO would hold VMIR up open loop.
XMDET lowsupply x VCC VCC sg13_hv_pmos w=10u l=0.5u ng=1 ; M3 / 20
XMCAS lowsupply VCC cdet VSS sg13_hv_nmos w=4u l=1u ng=1 ; takes half of QDET's current
XMCLAMP VCC VCC cdet VSS sg13_hv_nmos w=4u l=1u ng=1 ; the other half, and keeps QDET 0.4 V out of saturation at ss_hot
XQDET cdet sense edet VSS npn13G2 Nx=1 ; 1:1 with QSENSE, about 10 uA at the release
XQSENSE sense sense esense VSS npn13G2 Nx=1
XRDET VCC sense VSS rppd w=0.5u l=118.3u b=0 ; RDET + RE = 71.5 kohm, 6.56 R_L: MPE turns on near Vbe + 0.7 V

* The kit draws each HBT's area with 10 % sigma whatever its size, which moved the release
* by 0.7 V x 14 % and left the helper off at 1.71 V in 5 of 30 samples at ss_cold. About
* 100 mV across each emitter resistor cuts the mirror's error to a few percent.
XREDET edet VSS VSS rppd w=0.5u l=19.2u b=0 ; 10 kohm
XRESENSE esense VSS VSS rppd w=0.5u l=19.2u b=0

* MR sees the core through RXS and its own gate capacitance, so that the sinks' copy does
* not overshoot more than the core itself (2.5 %) at turn-on.
XRXS x xslow VSS rppd w=0.5u l=48.1u b=0 ; 25 kohm, 12.5 kohm let MR overshoot 6.5 % at ss_cold

* GATE LINE OF THE NMOS SINKS
* The input buffer's sinks are sg13_hv_nmos mirrors of MNR, which a copy of M3 feeds, so
* they follow the core alone and carry no current before it runs. QNC holds MNR's drain at
* VB_PAIR - Vbe, the pair sinks' own Vds, because the sinks lose 10 to 20 % of their current
* between 0.8 and 0.25 V. RSH and RGB lift QNC's collector 0.25 V above VGN, so that it keeps
* 0.4 V of Vce where VGN is lowest (ff_hot).
XMPN gc x VCC VCC sg13_hv_pmos w=220u l=0.5u ng=22 ; 1.1 x M3, RGB takes the tenth
XQNC gc VB_PAIR nr VSS npn13G2 Nx=1 ; replica of the pair's emitter
XMNR nr VGN VSS VSS sg13_hv_nmos w=5u l=0.5u ng=1 ; the sinks' unit, 100 uA
XRSH gc VGN VSS rppd w=0.5u l=59.3u b=0 ; 31 kohm
XRGB VGN VSS VSS rppd w=0.5u l=240u b=0 ; 125 kohm, 8 uA
XCGN VGN VSS cap_cmim w=36.5u l=36.5u ; 2 pF

* VB_PAIR
* QC's base line vbc taps the same divider at VCC - 0.36 V. A drop of its own from the gate
* line moved by 0.42 to 0.54 V over the corners, because a short NMOS copy at 1.2 V of Vds
* does not follow MNR at 0.4 V, and QR saturated at ss_cold.
XRVB1 VCC vbc VSS rppd w=8u l=21.6u b=0 ; 712 ohm x 0.5 mA, VCC - 0.36 V
XRVB2 vbc VB_PAIR VSS rppd w=8u l=4.30u b=0 ; 139 ohm, VB_PAIR at VCC - 0.43 V
XRVX VB_PAIR vbx VSS rppd w=2u l=10.5u b=0 ; 1.4 kohm, keeps the sink's Vce near 0.7 V
XQVB vbx VMIR VSS VSS npn13G2 Nx=1 ; one unit sink
XCVB VB_PAIR VCC cap_cmim w=57.7u l=57.7u ; 5 pF, VB_PAIR follows VCC
.ends bias
