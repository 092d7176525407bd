* Cells for the fit's tests: the drawn core's 32 PPF devices as Magic names them, with
* capacitors of known totals (stage 1 nodes 2 fF each, INP and INN 10 fF), and the input
* buffer's collector resistors
.subckt quad_core INP INN IP IN QP QN VCC VSS VMIR
X0 INN xppf_qn1 VSS rppd l=3.98u w=2.2u b=0
X1 xppf_qp1 INP VSS rppd l=3.98u w=2.2u b=0
X2 ppf_in xppf_in3 VSS rppd l=6.64u w=1.3u b=0
X3 xppf_ip2 xppf_qp1 cap_cmim l=8.19u w=8.19u
X4 xppf_qn2 xppf_ip1 cap_cmim l=8.19u w=8.19u
X5 xppf_qp2 xppf_qp1 VSS rppd l=4.61u w=1.8u b=0
X6 ppf_qn xppf_ip3 cap_cmim l=3.21u w=3.21u
X7 xppf_in1 INN VSS rppd l=3.98u w=2.2u b=0
X8 ppf_qp xppf_qp3 VSS rppd l=6.64u w=1.3u b=0
X9 xppf_in3 xppf_in2 VSS rppd l=5.43u w=1.5u b=0
X10 xppf_qn1 INP cap_cmim l=12.98u w=12.98u
X11 xppf_in3 xppf_qn2 cap_cmim l=5.11u w=5.11u
X12 xppf_in2 xppf_qn1 cap_cmim l=8.19u w=8.19u
X13 ppf_ip xppf_qp3 cap_cmim l=3.21u w=3.21u
X14 xppf_qp3 xppf_in2 cap_cmim l=5.11u w=5.11u
X15 ppf_qp xppf_in3 cap_cmim l=3.21u w=3.21u
X16 xppf_qn2 xppf_qn3 VSS rppd l=5.43u w=1.5u b=0
X17 xppf_ip1 INP cap_cmim l=12.98u w=12.98u
X18 xppf_qp3 xppf_qp2 VSS rppd l=5.43u w=1.5u b=0
X19 xppf_in2 xppf_in1 VSS rppd l=4.61u w=1.8u b=0
X20 xppf_in1 INN cap_cmim l=12.98u w=12.98u
X21 xppf_qp2 xppf_in1 cap_cmim l=8.19u w=8.19u
X22 xppf_ip3 ppf_ip VSS rppd l=6.64u w=1.3u b=0
X23 ppf_in xppf_qn3 cap_cmim l=3.21u w=3.21u
X24 xppf_ip1 xppf_ip2 VSS rppd l=4.61u w=1.8u b=0
X25 xppf_ip2 xppf_ip3 VSS rppd l=5.43u w=1.5u b=0
X26 xppf_qp1 INN cap_cmim l=12.98u w=12.98u
X27 xppf_qn3 xppf_ip2 cap_cmim l=5.11u w=5.11u
X28 INP xppf_ip1 VSS rppd l=3.98u w=2.2u b=0
X29 xppf_ip3 xppf_qp2 cap_cmim l=5.11u w=5.11u
X30 xppf_qn3 ppf_qn VSS rppd l=6.64u w=1.3u b=0
X31 xppf_qn1 xppf_qn2 VSS rppd l=4.61u w=1.8u b=0
C0 xppf_ip1 VSS 2f
C1 xppf_qp1 VSS 1f
C2 VSS xppf_qp1 1f
C3 xppf_in1 VSS 2e-15
C4 xppf_qn1 VSS 2f
C5 INP VSS 10f
C6 INN VSS 10f
.ends
.subckt input_buffer LOP LON OUTP OUTN VCC VSS VMIR VB_PAIR
XRCP VCC colp VSS rppd w=7.15u l=3.58u b=0
XRCN VCC coln VSS rppd w=7.15u
+ l=3.58u b=0
XCCP basep colp cap_cmim w=36.5u l=36.5u
XRBP VCC basep VSS rppd w=1u l=17.4u b=0
XCPP OUTP efp cap_cmim w=63.2u l=63.2u
XCPN OUTN efn cap_cmim
+ w=63.2u l=63.2u
XRPP VCC OUTP VSS rppd w=1u l=19.1u b=0
XRPN VCC OUTN VSS rppd w=1u l=19.1u b=0
.ends
