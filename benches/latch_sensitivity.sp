Centaz latch sensitivity bench
* ==================================================================================================
* latch_sensitivity.sp  Trip shift at gp/gn for 1 mV on each device group's threshold
* ==================================================================================================

.include ../spice/centaz_gain.spice
.include ../spice/centaz_latch.spice
.include ../spice/centaz_bias.spice
.param vdd=1.8

* --------------------------------------------------------------------------------------------------
* Supplies, bias and phases
* --------------------------------------------------------------------------------------------------

* The latch has a supply source of its own, so that its current is read apart.
vdd     vdd     0  {vdd}
vddl    vddl    0  {vdd}
vss     vss     0  0
xbias   vdd vss nbias vref vrefl  centaz_bias

vphi1   phi1s   0  pulse(0 {vdd} 0    1n 1n 144n 200n)
vclk    clks    0  pulse(0 {vdd} 175n 1n 1n 22n  200n)
rphi1   phi1s   phi1   200
rclk    clks    clk    200

* --------------------------------------------------------------------------------------------------
* Gain stage inputs about vref
* --------------------------------------------------------------------------------------------------

* vpos and vneg each hold half of a level of op - on through the whole period, which the second
* storage takes up while phi1 is high. The step that reaches the latch is vstep, applied by bpos
* and bneg only while the phase source is high, from 150 ns until clk ends.
eref    opcm    0      vref  0  1
vpos    oplevel opcm   dc 0
vneg    opcm    onlevel dc 0
vphase  phase   0      pulse(0 1 150n 1n 1n 47n 200n)
vstep   amplitude 0    dc 0
bpos    ops     oplevel v = v(phase) * v(amplitude) / 2
bneg    onlevel ons     v = v(phase) * v(amplitude) / 2
rop     ops     op     1k
ron     ons     on     1k

xgain   vdd  vss op on nbias vrefl phi1 gp gn  centaz_gain
xlatch  vddl vss gp gn clk out outb  centaz_latch
xloadp  out  vss vss vdd vdd loadp  sky130_fd_sc_hd__inv_1
xloadn  outb vss vss vdd vdd loadn  sky130_fd_sc_hd__inv_1

.control
save v(out) v(vdd) v(gp) v(gn)

* --------------------------------------------------------------------------------------------------
* Device groups
* --------------------------------------------------------------------------------------------------

* Each group's threshold moves by 1 mV in magnitude through the delvto of every device in it, which
* acts as a 1 mV source in series with each gate. ngspice takes a new delvto only when an analysis
* starts, so each case is a transient of its own. Device names exist only on the schematic: run
* with --schematic.
set pair_p = ( )
set pair_p = ( $pair_p @m.xlatch.xin_p0.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_p1.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_p2.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_p3.msky130_fd_pr__nfet_01v8[delvto] )
set pair_p = ( $pair_p @m.xlatch.xin_p4.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_p5.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_p6.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_p7.msky130_fd_pr__nfet_01v8[delvto] )
set pair_p = ( $pair_p @m.xlatch.xin_p8.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_p9.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_p10.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_p11.msky130_fd_pr__nfet_01v8[delvto] )
set pair_p = ( $pair_p @m.xlatch.xin_p12.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_p13.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_p14.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_p15.msky130_fd_pr__nfet_01v8[delvto] )
set pair_n = ( )
set pair_n = ( $pair_n @m.xlatch.xin_n0.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_n1.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_n2.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_n3.msky130_fd_pr__nfet_01v8[delvto] )
set pair_n = ( $pair_n @m.xlatch.xin_n4.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_n5.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_n6.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_n7.msky130_fd_pr__nfet_01v8[delvto] )
set pair_n = ( $pair_n @m.xlatch.xin_n8.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_n9.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_n10.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_n11.msky130_fd_pr__nfet_01v8[delvto] )
set pair_n = ( $pair_n @m.xlatch.xin_n12.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_n13.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_n14.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xin_n15.msky130_fd_pr__nfet_01v8[delvto] )
set cross_n_p = ( )
set cross_n_p = ( $cross_n_p @m.xlatch.xcross_np0.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xcross_np1.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xcross_np2.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xcross_np3.msky130_fd_pr__nfet_01v8[delvto] )
set cross_n_n = ( )
set cross_n_n = ( $cross_n_n @m.xlatch.xcross_nn0.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xcross_nn1.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xcross_nn2.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xcross_nn3.msky130_fd_pr__nfet_01v8[delvto] )
set cross_p_p = ( )
set cross_p_p = ( $cross_p_p @m.xlatch.xcross_pp0.msky130_fd_pr__pfet_01v8_lvt[delvto] @m.xlatch.xcross_pp1.msky130_fd_pr__pfet_01v8_lvt[delvto] )
set cross_p_n = ( )
set cross_p_n = ( $cross_p_n @m.xlatch.xcross_pn0.msky130_fd_pr__pfet_01v8_lvt[delvto] @m.xlatch.xcross_pn1.msky130_fd_pr__pfet_01v8_lvt[delvto] )
set reset_mid_p = ( @m.xlatch.xreset_mp.msky130_fd_pr__pfet_01v8[delvto] )
set reset_mid_n = ( @m.xlatch.xreset_mn.msky130_fd_pr__pfet_01v8[delvto] )
set reset_latch_p = ( @m.xlatch.xreset_lp.msky130_fd_pr__pfet_01v8[delvto] )
set reset_latch_n = ( @m.xlatch.xreset_ln.msky130_fd_pr__pfet_01v8[delvto] )
set tail = ( )
set tail = ( $tail @m.xlatch.xtail0.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xtail1.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xtail2.msky130_fd_pr__nfet_01v8[delvto] @m.xlatch.xtail3.msky130_fd_pr__nfet_01v8[delvto] )
set buffer1_n_p = ( @m.xlatch.xbuf1_np.msky130_fd_pr__nfet_01v8_lvt[delvto] )
set buffer1_n_n = ( @m.xlatch.xbuf1_nn.msky130_fd_pr__nfet_01v8_lvt[delvto] )
set buffer1_p_p = ( @m.xlatch.xbuf1_pp.msky130_fd_pr__pfet_01v8[delvto] )
set buffer1_p_n = ( @m.xlatch.xbuf1_pn.msky130_fd_pr__pfet_01v8[delvto] )
set buffer2_n_p = ( @m.xlatch.xbuf2_np.msky130_fd_pr__nfet_01v8[delvto] )
set buffer2_n_n = ( @m.xlatch.xbuf2_nn.msky130_fd_pr__nfet_01v8[delvto] )
set buffer2_p_p = ( @m.xlatch.xbuf2_pp.msky130_fd_pr__pfet_01v8[delvto] )
set buffer2_p_n = ( @m.xlatch.xbuf2_pn.msky130_fd_pr__pfet_01v8[delvto] )

* --------------------------------------------------------------------------------------------------
* Cases
* --------------------------------------------------------------------------------------------------

* Case 0 has no shift and also reads the gain. Every other case moves one group, on the gp side
* and then on the gn side, but the tail, which is common. A search closes on a bracket of 1 uV at
* gp - gn. Vectors do not outlive an analysis, so what carries over is held in variables.
set names = ( none pair_p pair_n cross_n_p cross_n_n cross_p_p cross_p_n reset_mid_p reset_mid_n )
set names = ( $names reset_latch_p reset_latch_n tail buffer1_n_p buffer1_n_n buffer1_p_p buffer1_p_n )
set names = ( $names buffer2_n_p buffer2_n_n buffer2_p_p buffer2_p_n )
set case_text = 0
set gain_text = 0
set estimate_text = 0
set trips = ( )
set failed_text = 0

repeat 20
  let k = $case_text

  * ---- the group of this case and its sign (PMOS delvto runs the other way) ----
  set chosen = ( )
  set polarity_text = 1
  if k eq 1
    set chosen = ( $pair_p )
  end
  if k eq 2
    set chosen = ( $pair_n )
  end
  if k eq 3
    set chosen = ( $cross_n_p )
  end
  if k eq 4
    set chosen = ( $cross_n_n )
  end
  if k eq 5
    set chosen = ( $cross_p_p )
    set polarity_text = -1
  end
  if k eq 6
    set chosen = ( $cross_p_n )
    set polarity_text = -1
  end
  if k eq 7
    set chosen = ( $reset_mid_p )
    set polarity_text = -1
  end
  if k eq 8
    set chosen = ( $reset_mid_n )
    set polarity_text = -1
  end
  if k eq 9
    set chosen = ( $reset_latch_p )
    set polarity_text = -1
  end
  if k eq 10
    set chosen = ( $reset_latch_n )
    set polarity_text = -1
  end
  if k eq 11
    set chosen = ( $tail )
  end
  if k eq 12
    set chosen = ( $buffer1_n_p )
  end
  if k eq 13
    set chosen = ( $buffer1_n_n )
  end
  if k eq 14
    set chosen = ( $buffer1_p_p )
    set polarity_text = -1
  end
  if k eq 15
    set chosen = ( $buffer1_p_n )
    set polarity_text = -1
  end
  if k eq 16
    set chosen = ( $buffer2_n_p )
  end
  if k eq 17
    set chosen = ( $buffer2_n_n )
  end
  if k eq 18
    set chosen = ( $buffer2_p_p )
    set polarity_text = -1
  end
  if k eq 19
    set chosen = ( $buffer2_p_n )
    set polarity_text = -1
  end
  let polarity = $polarity_text
  foreach device $chosen
    let moved = $device + 1e-3 * polarity
    alter $device = $&moved
  end

  * ---- search ----
  delete all
  stop when time > 201e-9
  tran 0.05n 100001n
  let k = $case_text
  let gain = $gain_text
  let estimate = $estimate_text
  let period = 200e-9
  let reading = 174e-9
  let cycle = 1
  let part = 0
  if k eq 0
    let part = -2
  end
  let probe = estimate
  let step = 10e-6 / 3
  if k gt 0
    let step = 10e-6 / gain
  end
  let low = 0
  let high = 0
  let inlow = 0
  let inhigh = 0
  let haslow = 0
  let hashigh = 0
  let count = 0
  let closed = 0
  let plus = 0
  while closed eq 0
    let x = probe
    if part eq -2
      let x = 2e-3
    end
    if part eq -1
      let x = -2e-3
    end
    alter vstep dc = $&x
    delete all
    let until = (cycle + 1) * period + 1e-9
    stop when time > $&until
    resume
    let gap = v(gp) - v(gn)
    let at = cycle * period + reading
    let before = 1e9
    meas tran before find gap at=$&at
    let cycle = cycle + 1
    let now = length(time) - 1
    let decision = v(out)[now] gt v(vdd)[now] / 2
    if before gt 1e8
      echo "gp - gn not read in case $&k"
      set failed_text = 1
      let closed = 1
    end
    if part eq -2
      let plus = before
    end
    if part eq -1
      let gain = (plus - before) / 4e-3
      let probe = -(plus + before) / 2 / gain
      let step = 10e-6 / gain
    end
    if part ge 0
      let count = count + 1
      if decision eq 1
        if (hashigh eq 0) or (probe lt high)
          let high = probe
          let inhigh = before
        end
        let hashigh = 1
      else
        if (haslow eq 0) or (probe gt low)
          let low = probe
          let inlow = before
        end
        let haslow = 1
      end
      if (haslow eq 1) and (hashigh eq 1)
        if inhigh - inlow le 1e-6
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
      if (closed eq 0) and (count ge 40)
        echo "trip search did not close in case $&k"
        set failed_text = 1
        let closed = 1
      end
    end
    let part = part + 1
  end
  let trip = (inlow + inhigh) / 2 * 1e3
  set trips = ( $trips $&trip )
  if k eq 0
    set gain_text = "$&gain"
    let centre = (low + high) / 2
    set estimate_text = "$&centre"
  end

  * ---- undo the shift ----
  let polarity = $polarity_text
  foreach device $chosen
    let moved = $device - 1e-3 * polarity
    alter $device = $&moved
  end
  let next = k + 1
  set case_text = "$&next"
end

* --------------------------------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------------------------------

* Shift of the trip at gp - gn per 1 mV on the gp side's group (half the difference of the two
* sides), and each group's 3 sigma share from its mismatch coefficient and area a side. The kit
* scales an nfet_01v8's mismatch by its size factor in delvto, 1.10 for the pair's fingers and
* 4.1 for a minimum device, so those groups carry it too.
let failed = $failed_text
if failed eq 0
  let trip = vector(20) * 0
  let trip[0] = $trips[1]
  let trip[1] = $trips[2]
  let trip[2] = $trips[3]
  let trip[3] = $trips[4]
  let trip[4] = $trips[5]
  let trip[5] = $trips[6]
  let trip[6] = $trips[7]
  let trip[7] = $trips[8]
  let trip[8] = $trips[9]
  let trip[9] = $trips[10]
  let trip[10] = $trips[11]
  let trip[11] = $trips[12]
  let trip[12] = $trips[13]
  let trip[13] = $trips[14]
  let trip[14] = $trips[15]
  let trip[15] = $trips[16]
  let trip[16] = $trips[17]
  let trip[17] = $trips[18]
  let trip[18] = $trips[19]
  let trip[19] = $trips[20]
  let root2 = sqrt(2)
  let nominal = trip[0]
  let shift_pair = (trip[1] - trip[2]) / 2
  let shift_cross_n = (trip[3] - trip[4]) / 2
  let shift_cross_p = (trip[5] - trip[6]) / 2
  let shift_reset_mid = (trip[7] - trip[8]) / 2
  let shift_reset_latch = (trip[9] - trip[10]) / 2
  let shift_tail = trip[11] - trip[0]
  let shift_buffer1_n = (trip[12] - trip[13]) / 2
  let shift_buffer1_p = (trip[14] - trip[15]) / 2
  let shift_buffer2_n = (trip[16] - trip[17]) / 2
  let shift_buffer2_p = (trip[18] - trip[19]) / 2
  let size_pair = (0.064 / 1 + 0.992) * (0.245 / 4 + 0.965) * (0.056 / 4 + 0.999)
  let size_cross_n = (0.064 / 0.7 + 0.992) * (0.245 / 5.75 + 0.965) * (0.056 / 4.025 + 0.999)
  let size_buffer2_n = (0.064 / 0.15 + 0.992) * (0.245 / 0.42 + 0.965) * (0.056 / 0.063 + 0.999)
  let share_pair = 3 * root2 * abs(shift_pair) * 3.36 * size_pair / sqrt(64)
  let share_cross_n = 3 * root2 * abs(shift_cross_n) * 3.36 * size_cross_n / sqrt(16.1)
  let share_cross_p = 3 * root2 * abs(shift_cross_p) * 10.89 / sqrt(4)
  let share_reset_mid = 3 * root2 * abs(shift_reset_mid) * 5.86 / sqrt(0.15)
  let share_reset_latch = 3 * root2 * abs(shift_reset_latch) * 5.86 / sqrt(0.15)
  let share_buffer1_n = 3 * root2 * abs(shift_buffer1_n) * 5.46 / sqrt(0.42)
  let share_buffer1_p = 3 * root2 * abs(shift_buffer1_p) * 5.86 / sqrt(0.84)
  let share_buffer2_n = 3 * root2 * abs(shift_buffer2_n) * 3.36 * size_buffer2_n / sqrt(0.063)
  let share_buffer2_p = 3 * root2 * abs(shift_buffer2_p) * 5.86 / sqrt(0.063)
  let share_total = sqrt(share_pair^2 + share_cross_n^2 + share_cross_p^2 + share_reset_mid^2 + share_reset_latch^2 + share_buffer1_n^2 + share_buffer1_p^2 + share_buffer2_n^2 + share_buffer2_p^2)
  let gain = $gain_text
  echo "gain = $&gain"
  echo "trip_mv = $&nominal"
  echo "shift_pair = $&shift_pair"
  echo "shift_cross_n = $&shift_cross_n"
  echo "shift_cross_p = $&shift_cross_p"
  echo "shift_reset_mid = $&shift_reset_mid"
  echo "shift_reset_latch = $&shift_reset_latch"
  echo "shift_tail = $&shift_tail"
  echo "shift_buffer1_n = $&shift_buffer1_n"
  echo "shift_buffer1_p = $&shift_buffer1_p"
  echo "shift_buffer2_n = $&shift_buffer2_n"
  echo "shift_buffer2_p = $&shift_buffer2_p"
  echo "share_pair_mv = $&share_pair"
  echo "share_cross_n_mv = $&share_cross_n"
  echo "share_cross_p_mv = $&share_cross_p"
  echo "share_reset_mid_mv = $&share_reset_mid"
  echo "share_reset_latch_mv = $&share_reset_latch"
  echo "share_buffer1_n_mv = $&share_buffer1_n"
  echo "share_buffer1_p_mv = $&share_buffer1_p"
  echo "share_buffer2_n_mv = $&share_buffer2_n"
  echo "share_buffer2_p_mv = $&share_buffer2_p"
  echo "share_total_mv = $&share_total"
end
.endc

.end
