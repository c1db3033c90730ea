* Centaz cosim bench
* ==================================================================================================
* cosim.sp  Offset search by the test-mode logic in Icarus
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
vchop   chops   0  dc 0
rphi1   phi1s   phi1   200
rphi1e  phi1es  phi1e  200
rphi2   phi2s   phi2   200
rclk    clks    clk    200
rchop   chops   chop   200

* --------------------------------------------------------------------------------------------------
* Inputs through 1 kohm
* --------------------------------------------------------------------------------------------------

* The logic's code sets inp - inn = code * 0.1 mV - 1.0 mV, half on each side of vcm.
bdiff   diff    0      v = 1e-4 * v(code) - 1e-3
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

* A search starts at the first edge of phi1 that sees start high, here the one at 400 ns.
vrst_n  rst_n   0  pwl(0 0 190n 0    191n {vdd})
vstart  start   0  pwl(0 0 290n 0    291n {vdd} 490n {vdd} 491n 0)

* addr = 4 reads back the first code at or above 50%
asense  [vss vss vdd vss vss out start rst_n phi1]
+       [addr4_d addr3_d addr2_d addr1_d addr0_d out_d start_d rst_n_d phi1_d]  to_logic
alogic  [addr4_d addr3_d addr2_d addr1_d addr0_d out_d start_d rst_n_d phi1_d]
+       [code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d
+        code3_d code2_d code1_d code0_d
+        rdata15_d rdata14_d rdata13_d rdata12_d rdata11_d rdata10_d rdata9_d rdata8_d
+        rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d
+        start_flag_d range_flag_d done_d busy_d]  testmode
adrive  [code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d
+        code3_d code2_d code1_d code0_d
+        rdata15_d rdata14_d rdata13_d rdata12_d rdata11_d rdata10_d rdata9_d rdata8_d
+        rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d
+        start_flag_d range_flag_d done_d]
+       [code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+        rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8
+        rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+        start_flag range_flag done]  to_bench

.model to_logic  adc_bridge  in_low={vdd/2} in_high={vdd/2}
.model testmode  d_cosim     simulation="ivlng" sim_args=["$ROOT/build/rtl/centaz_testmode_cosim.vvp"]
.model to_bench  dac_bridge  out_low=0 out_high=1 out_undef=0

* Two's complement words, 12 bits of code and 16 of the read-back register
bcode   code    0  v = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+                    + 32*v(code5) + 64*v(code6) + 128*v(code7) + 256*v(code8) + 512*v(code9)
+                    + 1024*v(code10) - 2048*v(code11)
btrip   trip    0  v = v(rdata0) + 2*v(rdata1) + 4*v(rdata2) + 8*v(rdata3) + 16*v(rdata4)
+                    + 32*v(rdata5) + 64*v(rdata6) + 128*v(rdata7) + 256*v(rdata8)
+                    + 512*v(rdata9) + 1024*v(rdata10) + 2048*v(rdata11) + 4096*v(rdata12)
+                    + 8192*v(rdata13) + 16384*v(rdata14) - 32768*v(rdata15)

.control
save v(done) v(range_flag) v(start_flag) v(trip)

* --------------------------------------------------------------------------------------------------
* Search
* --------------------------------------------------------------------------------------------------

* The length allows 40 codes of four cycles after the start, about 2 mV of channel offset.
stop when v(done) > 0.5
tran 1n 33.4u

let period = 200e-9
let now = length(time) - 1
if v(done)[now] gt 0.5
  let until = time[now] + period
  delete all
  stop when time > $&until
  resume
end

* --------------------------------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------------------------------

* The offset is the input inp - inn at which out first turns high in two decisions of four.
let now = length(time) - 1
let finished = v(done)[now] gt 0.5
let range_hit = v(range_flag)[now] gt 0.5
let start_hit = v(start_flag)[now] gt 0.5
let flag_errors = (1 - finished) + range_hit + start_hit
echo "flag_errors = $&flag_errors"
if flag_errors eq 0
  let trip_code = floor(v(trip)[now] + 0.5)
  let offset_mv = trip_code * 0.1 - 1.0
  echo "trip_code = $&trip_code"
  echo "offset_mv = $&offset_mv"
else
  echo "search did not finish cleanly: done $&finished, range_flag $&range_hit, start_flag $&start_hit"
end
.endc

.end
