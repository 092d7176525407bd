* quad_core with one capacitance value garbled
.subckt quad_core INP INN IP IN QP QN VCC VSS VMIR
X0 xppf_ip2 xppf_ip1 VSS rppd l=4.61u w=1.8u b=0
Cw0 VSS xppf_ip1 1.0e-15
Cw1 VSS xppf_qp1 2.0e-15
Cw2 VSS xppf_in1 1.5q
Cw3 VSS xppf_qn1 1.0e-15
Cw4 xppf_ip1 xppf_qp1 0.25e-15
Cw5 VSS xppf_ip2 1e-15
Cw6 VSS xppf_qp2 1e-15
Cw7 VSS xppf_in2 1e-15
Cw8 VSS xppf_qn2 1e-15
Cw9 VSS xppf_ip3 1e-15
Cw10 VSS xppf_qp3 1e-15
Cw11 VSS xppf_in3 1e-15
Cw12 VSS xppf_qn3 1e-15
Cw13 VSS ppf_ip 3e-15
Cw14 VSS ppf_qp 1e-15
Cw15 VSS ppf_in 1e-15
Cw16 VSS ppf_qn 1e-15
Cw17 VSS INP 4e-15
Cw18 VSS INN 5e-15
.ends quad_core
