cdac_weights: bit weights of the array alone and its DNL at 511/512, 255/256 and 63/64
.options method=gear reltol=1e-6
vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp vrefp 0 {vref}
vrefn vrefn 0 0
vtp topp 0 0.5
vtn topn 0 0.5
* b3: 1 -> 0 at 20 ns and back at 40; b2, b1, b0: 0 -> 1 at 60, 100, 140 and back 20 ns later;
* Cx across the span at 180 ns and back at 200
vb3 b3 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd})
vb2 b2 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)
vb1 b1 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
vb0 b0 0 pwl(0 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0)
vxp xp 0 pwl(0 {vref} 180n {vref} 180.1n 0 200n 0 200.1n {vref})
vxn xn 0 pwl(0 0 180n 0 180.1n {vref} 200n {vref} 200.1n 0)
xdut topp topn b3 b2 b1 b0 xp xn vrefp vrefn vdd vss pl_cdac
* charge delivered into each top plate: -i(source), integrated on 1 pF (v = pC); 1 Tohm keeps a DC path
fqp 0 qp vtp -1
cqp qp 0 1p
rqp qp 0 1e12
fqn 0 qn vtn -1
cqn qn 0 1p
rqn qn 0 1e12
.tran 0.05n 220n
.save v(qp) v(qn) v(vrefp)
.control
run
let qd = v(qp) - v(qn)
* settled readings just before each edge
meas tran q19 find qd at=19.5n
meas tran q39 find qd at=39.5n
meas tran q59 find qd at=59.5n
meas tran q79 find qd at=79.5n
meas tran q99 find qd at=99.5n
meas tran q119 find qd at=119.5n
meas tran q139 find qd at=139.5n
meas tran q159 find qd at=159.5n
meas tran q179 find qd at=179.5n
meas tran q199 find qd at=199.5n
let w3 = q19 - q39
let w2 = q79 - q59
let w1 = q119 - q99
let w0 = q159 - q139
let wx = q199 - q179
let unit = (w3 + w2 + w1 + w0 + wx)/16
let w3_u = w3/unit
let w2_u = w2/unit
let w1_u = w1/unit
let w0_u = w0/unit
let wx_u = wx/unit
* the specification's DNL at each transition: LSB = (V(1023) - V(0))/1023, the string at 63/64 of Cx
let lsb = (w3 + w2 + w1 + w0 + wx*63/64)/1023
let dnl511_array_lsb = (w3 - w2 - w1 - w0 - wx*63/64)/lsb - 1
let dnl255_array_lsb = (w2 - w1 - w0 - wx*63/64)/lsb - 1
let dnl63_array_lsb = (w0 - wx*63/64)/lsb - 1
* the MSB's differential charge per volt of reference, in fF (16 Cu ideally)
meas tran vr find v(vrefp) at=19.5n
let c_msb_ff = 1000*w3/vr
print w3_u w2_u w1_u w0_u wx_u
print dnl511_array_lsb dnl255_array_lsb dnl63_array_lsb
print c_msb_ff
.endc
.end
