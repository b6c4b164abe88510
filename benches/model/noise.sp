model noise: the comparator's input-referred noise, an estimate from .noise
.options method=gear reltol=1e-4
vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 0.5
* differential input: vip drives inp, inn follows as 1 V - inp, so v(inp) - v(inn) = 2 vip (ac)
vip inp cm dc 0 ac 0.5
einn inn cm inp cm -1
xmbn vb vdd vss vss sg13_lv_nmos w=0.15u l=10u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xmbd vb vb vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcvb vb vdd cap_cmim w=8u l=8u
xmcs tcs vb vdd vdd sg13_lv_pmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
xmt tail 0 tcs vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xm1a fp inp tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xm1b fp inp tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xm1c fp inp tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xm1d fp inp tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xm1e fp inp tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xm1f fp inp tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xm2a fn inn tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xm2b fn inn tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xm2c fn inn tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xm2d fn inn tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xm2e fn inn tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
xm2f fn inn tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u
* the integrating nodes held at 0.15 V; the differential current read as a voltage (1 V per A)
vfp fp fps 0
vfn fn fns 0
vhp fps 0 0.15
vhn fns 0 0.15
hout out 0 poly(2) vfp vfn 0 1 -1
.control
op
let id_pair = -i(vfp)
print id_pair
noise v(out) vip dec 10 1k 10g
setplot noise1
* referred to vip; the differential input is 2 vip
let sin_v = 2 * inoise_spectrum
let f = frequency
* the white level: rms over 1 to 100 MHz (above the flicker corner, below the poles)
let k = 0
let acc = 0
let n = 0
while k < length(f)
  if f[k] >= 1e6
    if f[k] <= 100e6
      let acc = acc + sin_v[k]^2
      let n = n + 1
    end
  end
  let k = k + 1
end
let sn_density = sqrt(acc / n)
print sn_density
.endc
.end
