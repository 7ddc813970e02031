* clkgen phase timing, edges and power

* the supply ramps up from zero because the operating point with the loads attached
* does not converge at slow_cold
vsupply vdd 0 pwl(0 0 2n {vdd})
vmid mid 0 {vref}
vlow low 0 0.2

* 10 MHz clock with 1 ns edges through the source resistance
vclk clksrc 0 pulse(0 {vdd} 5n 1n 1n 49n 100n)
rclk clksrc clk 200

xdut clk p1 p1e p2 p2e p1b p1eb p2b p2eb vdd 0 clkgen

* Each line carries the gate width that ip/ sums on it through int1, int2, int3, the otas'
* cmfb and the trim dac. The wires are the routing estimate, above the top level's 200 fF.

* late lines
xload1 mid p1 mid 0 sg13_lv_nmos w=383.52u l=1u ng=40 $ 383.52 um of 1 um nmos gates on p1
xload2 mid p2 mid 0 sg13_lv_nmos w=407.52u l=1u ng=42 $ 407.52 um of 1 um nmos gates on p2
xload1b mid p1b mid vdd sg13_lv_pmos w=408u l=1u ng=42 $ 408 um of 1 um pmos gates on p1b
xload2b mid p2b mid vdd sg13_lv_pmos w=432u l=1u ng=44 $ 432 um of 1 um pmos gates on p2b
xwire1 p1 0 cparasitic c=0.48p
xlogic1 p1 0 cparasitic c=5.54f $ mode logic: two flop clock pins, typical liberty
xlogic2 p2 0 cparasitic c=2.77f $ mode logic: one flop clock pin, typical liberty
xwire2 p2 0 cparasitic c=0.48p
xwire1b p1b 0 cparasitic c=0.48p
xwire2b p2b 0 cparasitic c=0.48p

* early lines, nmos at vcmi and the few 1 um gates at vref
xload1e low p1e low 0 sg13_lv_nmos w=87.84u l=0.13u ng=18 $ 87.84 um of short nmos gates on p1e
xload1e1 mid p1e mid 0 sg13_lv_nmos w=0.72u l=1u $ and 0.72 um of 1 um nmos gates
xload2e low p2e low 0 sg13_lv_nmos w=87.84u l=0.13u ng=18 $ 87.84 um of short nmos gates on p2e
xload1eb low p1eb low 0 sg13_lv_nmos w=9.6u l=0.13u ng=2 $ 9.6 um of short nmos gates on p1eb
xload1eb1 mid p1eb mid vdd sg13_lv_pmos w=4.8u l=1u $ and 4.8 um of 1 um pmos gates
xload2eb low p2eb low 0 sg13_lv_nmos w=33.6u l=0.13u ng=7 $ 33.6 um of short nmos gates on p2eb, the summing-node dummies among them
xwire1e p1e 0 cparasitic c=0.24p
xwire2e p2e 0 cparasitic c=0.24p
xwire1eb p1eb 0 cparasitic c=0.12p
xwire2eb p2eb 0 cparasitic c=0.12p

.control
save v(vdd) v(p1) v(p1e) v(p2) v(p2e) v(p1b) v(p1eb) v(p2b) v(p2eb) i(vsupply)
tran 0.5n 620n

let supply = vecmax(v(vdd))
let half = supply/2
let lo = 0.1*supply
let hi = 0.9*supply
let failed = 0
let gap_min = 1
let gap_max = 0
let lead_min = 1
let margin_min = 1
let edge_max = 0
let high_min = 1
let skew_max = 0

* periods 2 to 5 from the rising clock edge, settled after start-up
let k = 2
while k < 6
  let t0 = k*100n
  let t5 = t0 + 50n
  let t10 = t0 + 100n

  * non-overlap at 0.6 V
  let p2f = -1
  let p2ef = -1
  let p1r = -1
  let p1er = -1
  let p1f = -1
  let p1ef = -1
  let p2r = -1
  let p2er = -1
  meas tran p2f when v(p2)=0.6 fall=1 td=$&t0 > /dev/null
  meas tran p2ef when v(p2e)=0.6 fall=1 td=$&t0 > /dev/null
  meas tran p1r when v(p1)=0.6 rise=1 td=$&t0 > /dev/null
  meas tran p1er when v(p1e)=0.6 rise=1 td=$&t0 > /dev/null
  meas tran p1f when v(p1)=0.6 fall=1 td=$&t5 > /dev/null
  meas tran p1ef when v(p1e)=0.6 fall=1 td=$&t5 > /dev/null
  meas tran p2r when v(p2)=0.6 rise=1 td=$&t5 > /dev/null
  meas tran p2er when v(p2e)=0.6 rise=1 td=$&t5 > /dev/null
  if p2f < 0 | p2ef < 0 | p1r < 0 | p1er < 0 | p1f < 0 | p1ef < 0 | p2r < 0 | p2er < 0
    let failed = failed + 1
  end
  echo "period $&k, 0.6 V crossings: p2 p2e fall $&p2f $&p2ef, p1 p1e rise $&p1r $&p1er, p1 p1e fall $&p1f $&p1ef, p2 p2e rise $&p2r $&p2er"
  let gaps = vector(8)
  let gaps[0] = p1r - p2f
  let gaps[1] = p1er - p2f
  let gaps[2] = p1r - p2ef
  let gaps[3] = p1er - p2ef
  let gaps[4] = p2r - p1f
  let gaps[5] = p2er - p1f
  let gaps[6] = p2r - p1ef
  let gaps[7] = p2er - p1ef
  if vecmin(gaps) < gap_min
    let gap_min = vecmin(gaps)
  end
  if vecmax(gaps) > gap_max
    let gap_max = vecmax(gaps)
  end

  * early-to-late lead at vdd/2 against the late line's fall time
  let p1fh = -1
  let p1efh = -1
  let p2fh = -1
  let p2efh = -1
  let p1fall = -1
  let p2fall = -1
  meas tran p1fh when v(p1)=$&half fall=1 td=$&t5 > /dev/null
  meas tran p1efh when v(p1e)=$&half fall=1 td=$&t5 > /dev/null
  meas tran p2fh when v(p2)=$&half fall=1 td=$&t0 > /dev/null
  meas tran p2efh when v(p2e)=$&half fall=1 td=$&t0 > /dev/null
  meas tran p1fall trig v(p1) val=$&hi fall=1 td=$&t5 targ v(p1) val=$&lo fall=1 td=$&t5 > /dev/null
  meas tran p2fall trig v(p2) val=$&hi fall=1 td=$&t0 targ v(p2) val=$&lo fall=1 td=$&t0 > /dev/null
  if p1fh < 0 | p1efh < 0 | p2fh < 0 | p2efh < 0 | p1fall < 0 | p2fall < 0
    let failed = failed + 1
  end
  echo "period $&k, vdd/2 falls: p1 p1e $&p1fh $&p1efh, p2 p2e $&p2fh $&p2efh, late fall times $&p1fall $&p2fall"
  let lead1 = p1fh - p1efh
  let lead2 = p2fh - p2efh
  let margin1 = lead1 - 0.5n - 0.4*p1fall
  let margin2 = lead2 - 0.5n - 0.4*p2fall
  if lead1 < lead_min
    let lead_min = lead1
  end
  if lead2 < lead_min
    let lead_min = lead2
  end
  if margin1 < margin_min
    let margin_min = margin1
  end
  if margin2 < margin_min
    let margin_min = margin2
  end

  * high time at vdd/2
  let p1rh = -1
  let p2rh = -1
  let p2fn = -1
  meas tran p1rh when v(p1)=$&half rise=1 td=$&t0 > /dev/null
  meas tran p2rh when v(p2)=$&half rise=1 td=$&t5 > /dev/null
  meas tran p2fn when v(p2)=$&half fall=1 td=$&t10 > /dev/null
  if p1rh < 0 | p2rh < 0 | p2fn < 0
    let failed = failed + 1
  end
  echo "period $&k, vdd/2 crossings: p1 rise $&p1rh, p2 rise $&p2rh, p2 fall $&p2fn"
  if p1fh - p1rh < high_min
    let high_min = p1fh - p1rh
  end
  if p2fn - p2rh < high_min
    let high_min = p2fn - p2rh
  end

  * 10-90 % edges of every line
  foreach line p1 p1e p2b p2eb p2 p2e p1b p1eb
    let up = -1
    let down = -1
    meas tran up trig v($line) val=$&lo rise=1 td=$&t0 targ v($line) val=$&hi rise=1 td=$&t0 > /dev/null
    meas tran down trig v($line) val=$&hi fall=1 td=$&t0 targ v($line) val=$&lo fall=1 td=$&t0 > /dev/null
    if up < 0 | down < 0
      let failed = failed + 1
    end
    echo "period $&k, $line rise and fall times $&up $&down"
    if up > edge_max
      let edge_max = up
    end
    if down > edge_max
      let edge_max = down
    end
  end

  * complement skew at vdd/2
  foreach offset 0 50n
    let tw = t0 + $offset
    foreach phase p1 p1e p2 p2e
      let ta = -1
      let tb = -1
      meas tran ta when v($phase)=$&half cross=1 td=$&tw > /dev/null
      meas tran tb when v({$phase}b)=$&half cross=1 td=$&tw > /dev/null
      if ta < 0 | tb < 0
        let failed = failed + 1
      end
      echo "period $&k, $phase and complement vdd/2 crossings $&ta $&tb"
      if abs(ta - tb) > skew_max
        let skew_max = abs(ta - tb)
      end
    end
  end

  let k = k + 1
end

* supply power over whole periods
let iavg = 1
meas tran iavg avg i(vsupply) from=200n to=600n > /dev/null
if iavg > 0
  let failed = failed + 1
end

if failed > 0
  echo "error: $&failed measurement groups failed, no figures"
else
  let nonoverlap_ns = gap_min*1e9
  echo "nonoverlap_ns = $&nonoverlap_ns"
  let nonoverlap_max_ns = gap_max*1e9
  echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
  let lead_ns = lead_min*1e9
  echo "lead_ns = $&lead_ns"
  let lead_margin_ns = margin_min*1e9
  echo "lead_margin_ns = $&lead_margin_ns"
  let edge_ns = edge_max*1e9
  echo "edge_ns = $&edge_ns"
  let high_ns = high_min*1e9
  echo "high_ns = $&high_ns"
  let skew_ns = skew_max*1e9
  echo "skew_ns = $&skew_ns"
  let power_mw = -iavg*supply*1e3
  echo "power_mw = $&power_mw"
end
.endc
.end
