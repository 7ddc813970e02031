* trimdac testbench, codes 0, 63, 31 and 32 in one transient

* supplies
vdd vdd 0 {vdd}
vref vref 0 {vref}
vcmi vcmi 0 {vref/3}

* phases, 100 ns period, 0.5 ns edges, 2.5 ns non-overlap, early phases fall 1 ns ahead
vp1 p1 0 pulse({vdd} 0 47n 0.5n 0.5n 52.5n 100n)
vp1b p1b 0 pulse(0 {vdd} 47n 0.5n 0.5n 52.5n 100n)
vp1e p1e 0 pulse({vdd} 0 46n 0.5n 0.5n 53.5n 100n)
vp1eb p1eb 0 pulse(0 {vdd} 46n 0.5n 0.5n 53.5n 100n)
vp2 p2 0 pulse(0 {vdd} 50n 0.5n 0.5n 46.5n 100n)
vp2b p2b 0 pulse({vdd} 0 50n 0.5n 0.5n 46.5n 100n)
vp2e p2e 0 pulse(0 {vdd} 50n 0.5n 0.5n 45.5n 100n)
vp2eb p2eb 0 pulse({vdd} 0 50n 0.5n 0.5n 45.5n 100n)

* codes 0, 63, 31, 32, six periods each, stepped in p1
vmsb msb 0 pwl(0 0 610n 0 611n {vdd} 1210n {vdd} 1211n 0 1810n 0 1811n {vdd})
vlow low 0 pwl(0 0 610n 0 611n {vdd} 1810n {vdd} 1811n 0)

xdac low low low low low msb injp injn vref vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb vdd 0 trimdac

* summing-node integrators
* the feedback capacitor is a 4.80 pF cap_cmim, so the output tracks the cap corner as the filter's
* own input capacitor does
eintp outp 0 vcmi injp 1e6
xcfp injp outp cap_cmim w=56.52u l=56.52u
eintn outn 0 vcmi injn 1e6
xcfn injn outn cap_cmim w=56.52u l=56.52u

.control
save v(outp) v(outn) v(xdac.bridgep) v(xdac.bridgen) v(vref) v(vdd) i(vref) i(vdd)
tran 0.5n 2400n

* output step per period, sampled after p2e opens, averaged over four whole periods
let out = v(outp) - v(outn)
meas tran a0 find out at=196.9n
meas tran b0 find out at=596.9n
meas tran a63 find out at=796.9n
meas tran b63 find out at=1196.9n
meas tran a31 find out at=1396.9n
meas tran b31 find out at=1796.9n
meas tran a32 find out at=1996.9n
meas tran b32 find out at=2396.9n
let step0 = (b0 - a0) / 4
let step63 = (b63 - a63) / 4
let step31 = (b31 - a31) / 4
let step32 = (b32 - a32) / 4
let lsb = (step63 - step0) / 63
let lsb_mv = 1e3 * lsb
let range_mv = 1e3 * (step63 - step0) / 2
let offset_mv = 1e3 * (step63 + step0) / 2
let dnl_31_32 = (step32 - step31) / lsb

* bridge nodes at codes 31 and 32
meas tran bridgep_min min v(xdac.bridgep) from=1220n to=2400n
meas tran bridgen_min min v(xdac.bridgen) from=1220n to=2400n
meas tran bridgep_max max v(xdac.bridgep) from=1220n to=2400n
meas tran bridgen_max max v(xdac.bridgen) from=1220n to=2400n
let bridge_min_v = bridgep_min
if bridgen_min < bridge_min_v
  let bridge_min_v = bridgen_min
end
let bridge_max_v = bridgep_max
if bridgen_max > bridge_max_v
  let bridge_max_v = bridgen_max
end

* code 63 must move the output positive
let sign_ok = 0
if step63 > 0
  if step0 < 0
    let sign_ok = 1
  end
end

* supply draw over 20 whole periods
meas tran iref avg i(vref) from=396.9n to=2396.9n
meas tran idd avg i(vdd) from=396.9n to=2396.9n
let power_uw = -1e6 * (v(vref)[0] * iref + v(vdd)[0] * idd)

echo "lsb_mv = $&lsb_mv"
echo "range_mv = $&range_mv"
echo "offset_mv = $&offset_mv"
echo "dnl_31_32 = $&dnl_31_32"
echo "bridge_min_v = $&bridge_min_v"
echo "bridge_max_v = $&bridge_max_v"
echo "sign_ok = $&sign_ok"
echo "power_uw = $&power_uw"
.endc

.end
