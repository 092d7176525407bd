* PAIR STAND-IN
* Two Nx=8 transistors on the input buffer's NMOS sinks, biased from VB_PAIR through the
* termination taps.
xtapp vb_pair tapp 0 rppd w=20u l=1.66u b=0
xtapn vb_pair tapn 0 rppd w=20u l=1.66u b=0
xpairp colp tapp emitp 0 npn13G2 Nx=8
xpairn coln tapn emitn 0 npn13G2 Nx=8
xrdeg emitp emitn 0 rppd w=10u l=2.115u b=0
xrcp vccl colp 0 rppd w=7.15u l=3.58u b=0
xrcn vccl coln 0 rppd w=7.15u l=3.58u b=0
xsinkp emitp vgn 0 0 sg13_hv_nmos w=600u l=1u ng=120
xsinkn emitn vgn 0 0 sg13_hv_nmos w=600u l=1u ng=120

* DRIVER STAND-INS
* The four followers and their Nx=3 sinks on VMIR. Each follower's base hangs from VCC
* through the PPF's 5 kohm bias resistor, so the sink sits at the outputs' level, and the
* follower's collector carries twice R_C, which reads the sink's current as I_q R_C.
.subckt driverhalf vcc vmir top
xrc vcc top 0 rppd w=3.575u l=3.58u b=0
xrb vcc base 0 rppd w=1u l=19.1u b=0
xqf top base out 0 npn13G2 Nx=1
xqs out vmir 0 0 npn13G2 Nx=3
.ends driverhalf
xdriver1 vccl vmir top1 driverhalf
xdriver2 vccl vmir top2 driverhalf
xdriver3 vccl vmir top3 driverhalf
xdriver4 vccl vmir top4 driverhalf
