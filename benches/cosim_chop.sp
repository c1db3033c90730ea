* Centaz cosim_chop bench
* ==================================================================================================
* cosim_chop.sp  Unchopped and chopped searches by the test-mode logic in Icarus
* ==================================================================================================

.include ../spice/centaz_channel.spice
.param vdd=1.8

* --------------------------------------------------------------------------------------------------
* Supplies and phases
* --------------------------------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vss     vss     0  0

vphi1   phi1s   0  pulse(0 {vdd} 0    1n 1n 144n 200n)
vphi1e  phi1es  0  pulse(0 {vdd} 0    1n 1n 139n 200n)
vphi2   phi2s   0  pulse(0 {vdd} 150n 1n 1n 44n 200n)
vclk    clks    0  pulse(0 {vdd} 175n 1n 1n 22n 200n)
rphi1   phi1s   phi1   200
rphi1e  phi1es  phi1e  200
rphi2   phi2s   phi2   200
rclk    clks    clk    200

* chop comes from the logic through its own bridge (to_chop)
rchop   chops   chop   200

* --------------------------------------------------------------------------------------------------
* Inputs through 1 kohm
* --------------------------------------------------------------------------------------------------

* The logic's code sets inp - inn = code * 25 uV, half on each side of vcm. The step is a quarter
* of the residual's sigma, so that the two chop states' readings resolve the residual itself.
bdiff   diff    0      v = 25e-6 * v(code)
vcm     vcms    0      dc 0.8
epos    inps    vcms   diff 0  0.5
eneg    vcms    inns   diff 0  0.5
rinp    inps    inp    1k
rinn    inns    inn    1k
rvcm    vcms    vcm    1k

* --------------------------------------------------------------------------------------------------
* Channel and its load
* --------------------------------------------------------------------------------------------------

xdut    vdd vss inp inn vcm phi1 phi1e phi2 clk chop out outb  centaz_channel
xloadp  out  vss vss vdd vdd loadp  sky130_fd_sc_hd__inv_1
xloadn  outb vss vss vdd vdd loadn  sky130_fd_sc_hd__inv_1

* --------------------------------------------------------------------------------------------------
* Test-mode logic
* --------------------------------------------------------------------------------------------------

* start, chop_mode and the register address are set from the control section.
vrst_n  rst_n      0  pwl(0 0 190n 0    191n {vdd})
vstart  start      0  dc 0
vmode   chop_mode  0  dc 0
vaddr4  addr4      0  dc 0
vaddr3  addr3      0  dc 0
vaddr2  addr2      0  dc 0
vaddr1  addr1      0  dc 0
vaddr0  addr0      0  dc 0

asense  [chop_mode addr4 addr3 addr2 addr1 addr0 out start rst_n phi1]
+       [chop_mode_d addr4_d addr3_d addr2_d addr1_d addr0_d out_d start_d rst_n_d phi1_d]  to_logic
alogic  [chop_mode_d addr4_d addr3_d addr2_d addr1_d addr0_d out_d start_d rst_n_d phi1_d]
+       [chop_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d
+        code3_d code2_d code1_d code0_d
+        rdata15_d rdata14_d rdata13_d rdata12_d rdata11_d rdata10_d rdata9_d rdata8_d
+        rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d
+        done_d busy_d]  testmode
adrive  [code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d
+        code3_d code2_d code1_d code0_d
+        rdata15_d rdata14_d rdata13_d rdata12_d rdata11_d rdata10_d rdata9_d rdata8_d
+        rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d done_d busy_d]
+       [code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+        rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8
+        rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 done busy]  to_bench
achop   [chop_d]  [chops]  to_chop

.model to_logic  adc_bridge  in_low={vdd/2} in_high={vdd/2}
.model testmode  d_cosim     simulation="ivlng" sim_args=["$ROOT/build/rtl/centaz_testmode_cosim_chop.vvp"]
.model to_bench  dac_bridge  out_low=0 out_high=1 out_undef=0

* chop drives the sampler's gate logic, so its bridge swings the full supply.
.model to_chop   dac_bridge  out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n

* Two's complement words, 12 bits of code and 16 of the read-back register
bcode   code    0  v = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+                    + 32*v(code5) + 64*v(code6) + 128*v(code7) + 256*v(code8) + 512*v(code9)
+                    + 1024*v(code10) - 2048*v(code11)
bword   word    0  v = v(rdata0) + 2*v(rdata1) + 4*v(rdata2) + 8*v(rdata3) + 16*v(rdata4)
+                    + 32*v(rdata5) + 64*v(rdata6) + 128*v(rdata7) + 256*v(rdata8)
+                    + 512*v(rdata9) + 1024*v(rdata10) + 2048*v(rdata11) + 4096*v(rdata12)
+                    + 8192*v(rdata13) + 16384*v(rdata14) - 32768*v(rdata15)

.control
save v(done) v(busy) v(word) v(xdut.dp) v(xdut.dn)

let supply = @vdd[dc]
let period = 200e-9

* status, then below_50 code and count and above_50 code and count of each chop state
compose addresses values 0 2 3 4 5 10 11 12 13
let reads = length(addresses)
let records = vector(2 * reads) * 0
let started = vector(2) * 0
let finished = vector(2) * 0
let cycles = 0

* --------------------------------------------------------------------------------------------------
* Searches
* --------------------------------------------------------------------------------------------------

* The first search runs unchopped and the second in chop mode, on the same sample and with the
* same code steps. Each starts at the first edge of phi1 that sees start high. A trip of 0.3 mV
* takes both searches to about 16 us, well inside the length.
stop when time > 290e-9
tran 1n 25u

let search = 0
while search lt 2
  let mode = search * supply
  alter vmode dc = $&mode
  alter vstart dc = $&supply
  let now = length(time) - 1
  let edge = ceil(time[now] / period) * period
  let until = time[now] + period + 50e-9
  delete all
  stop when time > $&until
  resume
  alter vstart dc = 0
  let now = length(time) - 1
  let started[search] = v(busy)[now] gt 0.5

  delete all
  stop when v(done) > 0.5
  resume
  let now = length(time) - 1
  let finished[search] = v(done)[now] gt 0.5
  let cycles = cycles + floor((time[now] - edge) / period + 0.5)
  if (started[search] eq 0) or (finished[search] eq 0)
    let search = 2
  else

* registers of this search, each read 20 ns after its address is set
    let k = 0
    while k lt reads
      let address = addresses[k]
      let bit4 = (floor(address / 16) % 2) * supply
      let bit3 = (floor(address / 8) % 2) * supply
      let bit2 = (floor(address / 4) % 2) * supply
      let bit1 = (floor(address / 2) % 2) * supply
      let bit0 = (address % 2) * supply
      alter vaddr4 dc = $&bit4
      alter vaddr3 dc = $&bit3
      alter vaddr2 dc = $&bit2
      alter vaddr1 dc = $&bit1
      alter vaddr0 dc = $&bit0
      let now = length(time) - 1
      let until = time[now] + 20e-9
      delete all
      stop when time > $&until
      resume
      let now = length(time) - 1
      let records[search * reads + k] = floor(v(word)[now] + 0.5)
      let k = k + 1
    end
    let search = search + 1
  end
end

* --------------------------------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------------------------------

* Each search must start, finish with done and neither flag, and report its own chop mode.
let flag_errors = 0
let search = 0
while search lt 2
  let status = records[search * reads]
  let done_bit = floor(status / 2) % 2
  let range_bit = floor(status / 4) % 2
  let start_bit = floor(status / 8) % 2
  let mode_bit = floor(status / 16) % 2
  let errors = (1 - started[search]) + (1 - finished[search])
  if (started[search] eq 1) and (finished[search] eq 1)
    let errors = errors + (1 - done_bit) + range_bit + start_bit + (mode_bit ne search)
  end
  if errors gt 0
    let began = started[search]
    let ended = finished[search]
    echo "search $&search did not finish cleanly: started $&began, done $&ended, status $&status"
  end
  let flag_errors = flag_errors + errors
  let search = search + 1
end
echo "flag_errors = $&flag_errors"

* Each trip point is the 50% crossing interpolated between the codes below and above it, which is
* their midpoint when the counts step from none to all. The level is 2 of 4 decisions unchopped
* and 1 of 2 in each chop state.
compose bases values 1 10 14
compose levels values 2 1 1
let trips = vector(3) * 0
let k = 0
while k lt 3
  let base = bases[k]
  let below_code = records[base]
  let below_count = records[base + 1]
  let above_code = records[base + 2]
  let above_count = records[base + 3]
  let rise = above_count - below_count
  if rise lt 1
    let rise = 1
  end
  let share = (levels[k] - below_count) / rise
  let trips[k] = floor((below_code + share * (above_code - below_code)) * 1e3 + 0.5) / 4e4
  let k = k + 1
end

* Preamplifier output 0.5 ns before phi1e falls in the first cycle of the unchopped search: the
* offset that auto-zero stores, an analog figure of the sample's own mismatch beside the codes
let storage = @vphi1e[pulse]
let at = 2 * period + storage[2] + storage[3] + storage[5] - 0.5e-9
let stored = v(xdut.dp) - v(xdut.dn)
let earlier = time le at
let i = floor(mean(earlier) * length(earlier) - 0.5)
let share = (at - time[i]) / (time[i + 1] - time[i])
let stored_mv = (stored[i] + share * (stored[i + 1] - stored[i])) * 1e3
echo "stored_mv = $&stored_mv"
echo "search_cycles = $&cycles"

if flag_errors eq 0
  let unchopped = trips[0]
  let straight = trips[1]
  let crossed = trips[2]
  let chop_mean = floor((straight + crossed) * 5e3 + 0.5) / 1e4
  let state_error = abs(straight - unchopped)
  if abs(crossed + unchopped) gt state_error
    let state_error = abs(crossed + unchopped)
  end
  let state_error = floor(state_error * 1e4 + 0.5) / 1e4
  echo "unchopped_mv = $&unchopped"
  echo "straight_mv = $&straight"
  echo "crossed_mv = $&crossed"
  echo "chop_mean_mv = $&chop_mean"
  echo "state_error_mv = $&state_error"
end
.endc

.end
