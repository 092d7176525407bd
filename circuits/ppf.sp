.subckt ppf INP INN IP QP IN QN VSS
* Each output takes its R from the same phase and its C from the phase that lags
* it by 90 degrees. Swapping that neighbour makes Q lead I.
* Resistor lengths include the rppd contact heads (about 70 ohm um / w per device).
* MIM bottom plates (MINUS) face the driving side of each stage.

* STAGE 1 (1.25 GHz), I and Q inputs tied
XR1IP INP ip1 VSS rppd w=2.2u l=3.98u b=0 ; 500 ohm, 8.8 um2
XR1QP INP qp1 VSS rppd w=2.2u l=3.98u b=0
XR1IN INN in1 VSS rppd w=2.2u l=3.98u b=0
XR1QN INN qn1 VSS rppd w=2.2u l=3.98u b=0
XC1IP ip1 INP cap_cmim w=12.98u l=12.98u ; 255 fF with edge
XC1QP qp1 INN cap_cmim w=12.98u l=12.98u
XC1IN in1 INN cap_cmim w=12.98u l=12.98u
XC1QN qn1 INP cap_cmim w=12.98u l=12.98u

* STAGE 2 (2.2 GHz)
XR2IP ip1 ip2 VSS rppd w=1.8u l=4.61u b=0 ; 700 ohm, 8.3 um2
XR2QP qp1 qp2 VSS rppd w=1.8u l=4.61u b=0
XR2IN in1 in2 VSS rppd w=1.8u l=4.61u b=0
XR2QN qn1 qn2 VSS rppd w=1.8u l=4.61u b=0
XC2IP ip2 qp1 cap_cmim w=8.19u l=8.19u ; 102 fF
XC2QP qp2 in1 cap_cmim w=8.19u l=8.19u
XC2IN in2 qn1 cap_cmim w=8.19u l=8.19u
XC2QN qn2 ip1 cap_cmim w=8.19u l=8.19u

* STAGE 3 (4.1 GHz)
XR3IP ip2 ip3 VSS rppd w=1.5u l=5.43u b=0 ; 980 ohm, 8.1 um2
XR3QP qp2 qp3 VSS rppd w=1.5u l=5.43u b=0
XR3IN in2 in3 VSS rppd w=1.5u l=5.43u b=0
XR3QN qn2 qn3 VSS rppd w=1.5u l=5.43u b=0
XC3IP ip3 qp2 cap_cmim w=5.11u l=5.11u ; 40 fF
XC3QP qp3 in2 cap_cmim w=5.11u l=5.11u
XC3IN in3 qn2 cap_cmim w=5.11u l=5.11u
XC3QN qn3 ip2 cap_cmim w=5.11u l=5.11u

* STAGE 4 (7.2 GHz)
* IP, QP, IN and QN must each carry at most 8 fF of driver input and wiring,
* because the loss grows by about 0.2 dB per fF at 6 GHz.
XR4IP ip3 IP VSS rppd w=1.3u l=6.64u b=0 ; 1370 ohm, 8.6 um2
XR4QP qp3 QP VSS rppd w=1.3u l=6.64u b=0
XR4IN in3 IN VSS rppd w=1.3u l=6.64u b=0
XR4QN qn3 QN VSS rppd w=1.3u l=6.64u b=0
XC4IP IP qp3 cap_cmim w=3.21u l=3.21u ; 16 fF
XC4QP QP in3 cap_cmim w=3.21u l=3.21u
XC4IN IN qn3 cap_cmim w=3.21u l=3.21u
XC4QN QN ip3 cap_cmim w=3.21u l=3.21u
.ends ppf
