* paidac_latch.sp: seven latches, every bit switched both ways
* ----------------------------------------------------------------------------------------------------------------------

* ---- Fixture and stimulus --------------------------------------------------------------------------------------------
.include latch_fixture.spice
.include ../../build/blocks/latch_edges.spice

* ---- Analysis --------------------------------------------------------------------------------------------------------
.save v(clk) v(xt6.tail)
+ v(swp0) v(swn0) v(xl0.q) v(xl0.qb) v(swp1) v(swn1) v(xl1.q) v(xl1.qb) v(swp2) v(swn2) v(xl2.q) v(xl2.qb)
+ v(swp3) v(swn3) v(xl3.q) v(xl3.qb) v(swp4) v(swn4) v(xl4.q) v(xl4.qb) v(swp5) v(swn5) v(xl5.q) v(xl5.qb)
+ v(swp6) v(swn6) v(xl6.q) v(xl6.qb)
.tran 5p 110n 0 20p
.csparam vddc = {vdd}

* ---- Measures --------------------------------------------------------------------------------------------------------
* Edges 4 to 7 clock codes 127, 0, 127, 0 (CLK rises at 10 ns + edge x 12.5 ns). A measure that finds no event is
* preset to -1 and counted in meas_missing, because a failed measure keeps its old value.
.control
run
let vh = vddc / 2
let missing = 0
let clk2q = 0
let drive = 0
let clk2x = 0
let level = 0
let skew = 0
let tailup = 0
let taildown = 0
let lag = vector(7)
let lag = lag * 0
foreach edge 4 5 6 7
  let t1 = 10n + $edge * 12.5n - 1n
  let t2 = t1 + 6n
  let tclk = -1
  meas tran tclk when v(clk)=$&vh rise=1 from=$&t1 to=$&t2
  let missing = missing + (tclk lt 0)
  let cross = vector(7)
  foreach bit 0 1 2 3 4 5 6
    let tq = -1
    let tc = -1
    let vc = -1
    meas tran tq when v(xl{$bit}.q)=v(xl{$bit}.qb) from=$&t1 to=$&t2
    meas tran tc when v(swp$bit)=v(swn$bit) from=$&t1 to=$&t2
    meas tran vc find v(swp$bit) when v(swp$bit)=v(swn$bit) from=$&t1 to=$&t2
    let missing = missing + (tq lt 0) + (tc lt 0) + (vc lt 0)
    let cross[$bit] = tc
    let clk2q = max(clk2q, tq - tclk)
    let drive = max(drive, tc - tq)
    let clk2x = max(clk2x, tc - tclk)
    let level = max(level, vc)
  end
  let lag = lag + (cross - cross[6]) / 4
  let skew = max(skew, vecmax(abs(cross - cross[6])))
  let tb = tclk - 0.5n
  meas tran tail0 find v(xt6.tail) at=$&tb
  meas tran tailmax max v(xt6.tail) from=$&tclk to=$&t2
  meas tran tailmin min v(xt6.tail) from=$&tclk to=$&t2
  let tailup = max(tailup, tailmax - tail0)
  let taildown = max(taildown, tail0 - tailmin)
end

* power-up: code 0 held, so every SWP high and every SWN low before edge 4
let powerup = 1
foreach bit 0 1 2 3 4 5 6
  meas tran sp find v(swp$bit) at=55n
  meas tran sn find v(swn$bit) at=55n
  let powerup = powerup * (sp gt 0.9 * vddc) * (sn lt 0.1 * vddc)
end

let clk_to_q_ns = clk2q * 1e9
let drv_to_cross_ns = drive * 1e9
let clk_to_cross_ns = clk2x * 1e9
let skew_ps = skew * 1e12
let tail_up_mv = tailup * 1e3
let tail_down_mv = taildown * 1e3
echo clk_to_q_ns = $&clk_to_q_ns
echo drv_to_cross_ns = $&drv_to_cross_ns
echo clk_to_cross_ns = $&clk_to_cross_ns
echo crossing_v = $&level
echo skew_ps = $&skew_ps
foreach bit 0 1 2 3 4 5
  let lagps = lag[$bit] * 1e12
  echo lag_ps_$bit = $&lagps
end
echo tail_up_mv = $&tail_up_mv
echo tail_down_mv = $&tail_down_mv
echo powerup_ok = $&powerup
echo meas_missing = $&missing
.endc
.end
