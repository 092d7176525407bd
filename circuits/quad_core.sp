.include ppf.sp
.include driver.sp

.subckt quad_core INP INN IP IN QP QN VCC VSS VMIR
xppf INP INN ppf_ip ppf_qp ppf_in ppf_qn VSS ppf
xdriver_i ppf_ip ppf_in IP IN VCC VSS VMIR driver
xdriver_q ppf_qp ppf_qn QP QN VCC VSS VMIR driver
.ends quad_core
