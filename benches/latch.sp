Centaz latch bench
* ==================================================================================================
* latch.sp  StrongARM offset and delay, driven by the gain stage
* ==================================================================================================

.include ../spice/centaz_gain.spice
.include ../spice/centaz_latch.spice
.include ../spice/centaz_bias.spice
.param vdd=1.8

* --------------------------------------------------------------------------------------------------
* Supply, bias and clock
* --------------------------------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vss     vss     0  0
xbias   vdd vss nbias vref  centaz_bias

vclk    clks    0  pulse(0 {vdd} 175n 1n 1n 22n 200n)
rclk    clks    clk    200

* --------------------------------------------------------------------------------------------------
* Gain stage inputs about vref
* --------------------------------------------------------------------------------------------------

* The gain stage stays the latch's source, so the latch sees its real output impedance, band
* limit and kickback. vpos and vneg each carry half of op - on.
eref    opcm    0      vref  0  1
vpos    op      opcm   dc 0
vneg    opcm    on     dc 0

xgain   vdd vss op on nbias gp gn  centaz_gain
xlatch  vdd vss gp gn clk out outb  centaz_latch
xloadp  out  vss vss vdd vdd loadp  sky130_fd_sc_hd__inv_1
xloadn  outb vss vss vdd vdd loadn  sky130_fd_sc_hd__inv_1

.control
save v(out) v(clk) v(vdd) v(gp) v(gn)

* --------------------------------------------------------------------------------------------------
* Gain stage offset and gain
* --------------------------------------------------------------------------------------------------

* Each op makes a new plot, so the first result is carried as a string.
op
let balance = v(gp) - v(gn)
set balance_text = "$&balance"
alter vpos dc = 1e-3
alter vneg dc = 1e-3
op
let balance = $balance_text
let tilted = v(gp) - v(gn)
let gain = (tilted - balance) / 2e-3
let gain_offset = -balance / gain * 1e3
alter vpos dc = 0
alter vneg dc = 0
echo "gain = $&gain"
echo "gain_offset_mv = $&gain_offset"
set gain_text = "$&gain"
set gain_offset_text = "$&gain_offset"

* --------------------------------------------------------------------------------------------------
* Offset search at the latch input
* --------------------------------------------------------------------------------------------------

* Each probe is one cycle. x is op - on; the bracket closes when it spans 0.1 mV at gp - gn.
* gp - gn is read 1 ns before clk rises, so the latch offset needs no gain from the op.
stop when time > 201e-9
tran 0.1n 5001n
let gain = $gain_text
let gain_offset = $gain_offset_text

let period = 200e-9
let width = 0.1e-3 / gain
let step = 1e-3 / gain
let budget = 20
let probe = -gain_offset * 1e-3
let low = 0
let high = 0
let inlow = 0
let inhigh = 0
let haslow = 0
let hashigh = 0
let closed = 0
let failed = 0
let count = 0
let cycle = 1
while closed eq 0
  let half = probe / 2
  alter vpos dc = $&half
  alter vneg dc = $&half
  delete all
  let until = (cycle + 1) * period + 1e-9
  stop when time > $&until
  resume
  let now = length(time) - 1
  let sample = cycle * period + 174e-9
  let seen = 0
  meas tran seen find v(gp) at=$&sample
  let input = seen
  meas tran seen find v(gn) at=$&sample
  let input = input - seen
  let cycle = cycle + 1
  let count = count + 1
  if v(out)[now] gt v(vdd)[now] / 2
    if (hashigh eq 0) or (probe lt high)
      let high = probe
      let inhigh = input
    end
    let hashigh = 1
  else
    if (haslow eq 0) or (probe gt low)
      let low = probe
      let inlow = input
    end
    let haslow = 1
  end
  if (haslow eq 1) and (hashigh eq 1)
    if inhigh - inlow le 0.1e-3
      let closed = 1
    else
      let probe = (low + high) / 2
    end
  else
    if hashigh eq 1
      let probe = high - step
    else
      let probe = low + step
    end
    let step = step * 2
  end
  if (closed eq 0) and (count ge budget)
    let closed = 1
    let failed = 1
  end
end

if failed eq 1
  echo "latch offset search did not close"
else
  let trip = (low + high) / 2
  let latch_offset = (inlow + inhigh) / 2 * 1e3
  let bracket = (inhigh - inlow) * 1e3
  echo "offset_mv = $&latch_offset"
  echo "bracket_mv = $&bracket"
  echo "search_cycles = $&count"

* --------------------------------------------------------------------------------------------------
* Delay against overdrive at the latch input
* --------------------------------------------------------------------------------------------------

* Each level is applied with both signs in turn, so out toggles in every cycle and both edges
* are timed. The first cycle sets out high.
  compose levels values 0.1 1e-3 3e-3 10e-3 100e-3
  let rises = vector(5) * 0
  let falls = vector(5) * 0
  let half = v(vdd)[0] / 2
  let k = 0
  while k lt 5
    let signs = 2
    if k eq 0
      let signs = 1
    end
    let s = 0
    while s lt signs
      let overdrive = levels[k]
      if (s eq 0) and (k gt 0)
        let overdrive = -overdrive
      end
      let half_in = (trip + overdrive / gain) / 2
      alter vpos dc = $&half_in
      alter vneg dc = $&half_in
      delete all
      let until = (cycle + 1) * period + 1e-9
      stop when time > $&until
      resume
      if k gt 0
        let edge = cycle * period + 170e-9
        let tclk = 0
        let tout = 0
        meas tran tclk when v(clk)=$&half rise=1 td=$&edge
        meas tran tout when v(out)=$&half cross=1 td=$&tclk
        if s eq 0
          let falls[k] = (tout - tclk) * 1e9
        else
          let rises[k] = (tout - tclk) * 1e9
        end
      end
      let cycle = cycle + 1
      let s = s + 1
    end
    let k = k + 1
  end
  let delay_1mv = (rises[1] + falls[1]) / 2
  let delay_3mv = (rises[2] + falls[2]) / 2
  let delay_10mv = (rises[3] + falls[3]) / 2
  let delay_100mv = (rises[4] + falls[4]) / 2
  echo "delay_1mv_ns = $&delay_1mv"
  echo "delay_3mv_ns = $&delay_3mv"
  echo "delay_10mv_ns = $&delay_10mv"
  echo "delay_100mv_ns = $&delay_100mv"
end
.endc

.end
