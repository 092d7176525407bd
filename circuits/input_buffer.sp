.subckt input_buffer LOP LON OUTP OUTN VCC VSS VGN VB_PAIR
* OUTP follows LOP. The collector named colp carries the in-phase signal,
* so it belongs to the transistor whose base is on the LON side.
* Resistor lengths include the two rppd contact heads (about 70 ohm um / w).

* TERMINATION
XTP1 LOP tapp VSS rppd w=20u l=1.66u b=0 ; 25 ohm
XTP2 tapp VB_PAIR VSS rppd w=20u l=1.66u b=0
XTN2 VB_PAIR tapn VSS rppd w=20u l=1.66u b=0
XTN1 tapn LON VSS rppd w=20u l=1.66u b=0

* PAIR
XQP coln tapp emitp VSS npn13G2 Nx=8 ; r' near 13 ohm at 3 mA
XQN colp tapn emitn VSS npn13G2 Nx=8
XRDEG emitp emitn VSS rppd w=10u l=2.115u b=0 ; 62 ohm, above 50 to lower the third harmonic at 0 dBm
XSINKP emitp VGN VSS VSS sg13_hv_nmos w=150u l=0.5u ng=30 ; 3 mA, 30 units of MNR, short for 50 fF
XSINKN emitn VGN VSS VSS sg13_hv_nmos w=150u l=0.5u ng=30
XRCP VCC colp VSS rppd w=7.15u l=3.58u b=0 ; 140 ohm, 0.42 V drop
XRCN VCC coln VSS rppd w=7.15u l=3.58u b=0

* COUPLING TO THE PRE-EFS
* Bottom plates sit on the collectors, where the plate load costs less.
XCCP basep colp cap_cmim w=36.5u l=36.5u ; 2 pF
XCCN basen coln cap_cmim w=36.5u l=36.5u
XRBP VCC basep VSS rppd w=1u l=17.4u b=0 ; 4.6 kohm, 14 to 125 mV of base current drop
XRBN VCC basen VSS rppd w=1u l=17.4u b=0

* PRE-EFS
XEFP VCC basep efp VSS npn13G2 Nx=10 ; 0.73 mA per emitter, near peak fT, for a low output impedance at 6 GHz
XEFN VCC basen efn VSS npn13G2 Nx=10
XEFSP efp VGN VSS VSS sg13_hv_nmos w=350u l=0.5u ng=70 ; 70 units, 7.3 mA at tt, so the follower keeps current at the 0 dBm trough
XEFSN efn VGN VSS VSS sg13_hv_nmos w=350u l=0.5u ng=70

* PPF INPUT COUPLING AND BIAS
XCPP OUTP efp cap_cmim w=81.6u l=81.6u ; 10 pF, 2.7 ohm at 6 GHz
XCPN OUTN efn cap_cmim w=81.6u l=81.6u
XRPP VCC OUTP VSS rppd w=1u l=19.1u b=0 ; 5 kohm
XRPN VCC OUTN VSS rppd w=1u l=19.1u b=0

* WIRE LOADS
* Collector and EF emitter loads include the MIM bottom plates.
XWCP colp VSS cparasitic c=20f
XWCN coln VSS cparasitic c=20f
XWBP basep VSS cparasitic c=10f
XWBN basen VSS cparasitic c=10f
XWEP efp VSS cparasitic c=65f ; 57 fF of it is XCPP's bottom plate
XWEN efn VSS cparasitic c=65f
XWOP OUTP VSS cparasitic c=10f
XWON OUTN VSS cparasitic c=10f
.ends input_buffer
