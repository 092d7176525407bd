Wakquad passives mismatch, two stage-1 rppd and two stage-1 cap_cmim
* Each resistor carries 100 uA from a current source, so its voltage gives its value.
* Each capacitor is driven by 1 V at 1 GHz, so its current gives its value.
.param vdd=1.8
Ira 0 ra 100u
XRA ra 0 0 rppd w=2.2u l=3.98u b=0
Irb 0 rb 100u
XRB rb 0 0 rppd w=2.2u l=3.98u b=0
Vca ca 0 dc 0 ac 1
XCA ca 0 cap_cmim w=12.98u l=12.98u
Vcb cb 0 dc 0 ac 1
XCB cb 0 cap_cmim w=12.98u l=12.98u
.control
op
let ra = v(ra) / 100u
let rb = v(rb) / 100u
print ra rb
echo "r_a_ohm = $&ra"
echo "r_b_ohm = $&rb"
let r_diff = 100 * (ra - rb) / (0.5 * (ra + rb))
echo "r_diff_pct = $&r_diff"
ac lin 1 1g 1g
let ca = mag(i(vca)) / (2 * pi * 1g)
let cb = mag(i(vcb)) / (2 * pi * 1g)
let ca_ff = 1e15 * ca
let cb_ff = 1e15 * cb
echo "c_a_ff = $&ca_ff"
echo "c_b_ff = $&cb_ff"
let c_diff = 100 * (ca - cb) / (0.5 * (ca + cb))
echo "c_diff_pct = $&c_diff"
.endc
.end
