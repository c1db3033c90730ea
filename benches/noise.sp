* Centaz noise bench
* ==================================================================================================
* noise.sp  Input-referred noise in the comparison, held and auto-zero states
* ==================================================================================================

.include ../spice/centaz_channel.spice
.param vdd=1.8

* --------------------------------------------------------------------------------------------------
* Supplies and held phases
* --------------------------------------------------------------------------------------------------

* The bench resistors belong to the sensor and the clock drivers, not to the channel, so they are
* noiseless here.
vdd     vdd     0  {vdd}
vss     vss     0  0

vphi1   phi1s   0  dc 0
vphi1e  phi1es  0  dc 0
vphi2   phi2s   0  dc {vdd}
vclk    clks    0  dc 0
vchop   chops   0  dc 0
rphi1   phi1s   phi1   200  noisy=0
rphi1e  phi1es  phi1e  200  noisy=0
rphi2   phi2s   phi2   200  noisy=0
rclk    clks    clk    200  noisy=0
rchop   chops   chop   200  noisy=0

* --------------------------------------------------------------------------------------------------
* Inputs through 1 kohm
* --------------------------------------------------------------------------------------------------

vcm     vcms    0      dc 1.0
vpos    inps    vcms   dc 0  ac 0.5
vneg    vcms    inns   dc 0  ac 0.5
rinp    inps    inp    1k   noisy=0
rinn    inns    inn    1k   noisy=0
rvcm    vcms    vcm    1k   noisy=0

* --------------------------------------------------------------------------------------------------
* Channel, load and DC paths
* --------------------------------------------------------------------------------------------------

xdut    vdd vss inp inn vcm phi1 phi1e phi2 clk chop out outb  centaz_channel
xloadp  out  vss vss vdd vdd loadp  sky130_fd_sc_hd__inv_1
xloadn  outb vss vss vdd vdd loadn  sky130_fd_sc_hd__inv_1

* The open storage switches leave op/on floating, and their junction leakage would pull them to a
* rail at 125 C. A noiseless 10 Mohm holds them, which with the 1.94 pF storage capacitors and the
* gain stage's input (k near 0.8) puts a high-pass corner near 6.6 kHz on the chain. The gain
* stage's 1 kHz density is therefore read with op/on held by the closed storage switches.
rholdp  xdut.op  xdut.vref  10meg  noisy=0
rholdn  xdut.on  xdut.vref  10meg  noisy=0

* gp/gn float behind the second storage in the same way and are held to vrefl alike.
rholdgp xdut.gp  xdut.vrefl 10meg  noisy=0
rholdgn xdut.gn  xdut.vrefl 10meg  noisy=0

* Probe of one StrongARM integration node, for the latch's kT/C term
iprobe  0  xdut.xlatch.mid_p  dc 0  ac 0

* Differential voltages held across each storage's two capacitors, summed referred to the input.
* Each weight is set to the inverse of its gain from the input once the comparison state has
* given that gain, so one .noise keeps what the two have in common.
bfirst   held_first   0             v = v(xdut.dp, xdut.dn) - v(xdut.op, xdut.on)
bsecond  held_second  0             v = v(xdut.xgain.gp0, xdut.xgain.gn0) - v(xdut.gp, xdut.gn)
rfirst   held_first   0             1meg  noisy=0
rsecond  held_second  0             1meg  noisy=0
eweight1 held_partial 0             held_first   0  1
eweight2 stored       held_partial  held_second  0  1
rstore   stored       0             1meg  noisy=0

.control

* --------------------------------------------------------------------------------------------------
* Comparison state
* --------------------------------------------------------------------------------------------------

op
set supply = "$&v(vdd)"
let drift_p = (v(xdut.op) - v(xdut.vref)) * 1e3
let drift_n = (v(xdut.on) - v(xdut.vref)) * 1e3
echo "op_drift_mv = $&drift_p"
echo "on_drift_mv = $&drift_n"
let drift_gp = (v(xdut.gp) - v(xdut.vrefl)) * 1e3
let drift_gn = (v(xdut.gn) - v(xdut.vrefl)) * 1e3
echo "gp_drift_mv = $&drift_gp"
echo "gn_drift_mv = $&drift_gn"

ac lin 1 1meg 1meg
let chain = abs(v(xdut.gp, xdut.gn))
let first = abs(v(xdut.dp, xdut.dn))
let second = abs(v(xdut.xgain.gp0, xdut.xgain.gn0))
echo "chain_gain = $&chain"
echo "preamp_gain = $&first"
echo "storage_gain = $&second"
let weight1 = 1 / first
let weight2 = 1 / second
alter eweight1 gain = $&weight1
alter eweight2 gain = $&weight2

ac lin 1 10meg 10meg
let chain_10m = abs(v(xdut.gp, xdut.gn))
echo "chain_gain_10m = $&chain_10m"

echo "noise state comparison"
noise v(xdut.gp, xdut.gn) vpos dec 20 10k 10g 1
print all

* The preamplifier's own density is read on dp/dn, ahead of the hold's high-pass
echo "noise state preamp_1k"
noise v(xdut.dp, xdut.dn) vpos lin 1 1k 1k 1
print all

* White part, above every flicker corner
echo "noise state white_10m"
noise v(xdut.gp, xdut.gn) vpos lin 1 10meg 10meg
print frequency onoise_spectrum

* --------------------------------------------------------------------------------------------------
* Held state
* --------------------------------------------------------------------------------------------------

* The comparison state with the storage switches closed, so op/on sit at vref through the
* switches. The input no longer reaches gp/gn, and the post script refers this state by the
* comparison state's chain gain.
alter vphi1e dc = $supply
op
echo "noise state held_1k"
noise v(xdut.gp, xdut.gn) vpos lin 1 1k 1k 1
print all

* --------------------------------------------------------------------------------------------------
* Auto-zero state
* --------------------------------------------------------------------------------------------------

alter vphi2 dc = 0
alter vphi1 dc = $supply
op
echo "noise state autozero"
noise v(stored) vpos dec 20 10k 10g 1
print all
echo "noise state end"

* --------------------------------------------------------------------------------------------------
* Latch integration node
* --------------------------------------------------------------------------------------------------

* The imaginary part of the node's admittance is its capacitance. The reset device adds only a
* real part, and 1 GHz and 10 GHz agree within 1%.
alter vpos acmag = 0
alter vneg acmag = 0
alter iprobe acmag = 1
ac lin 1 10g 10g
let admittance = 1 / v(xdut.xlatch.mid_p)
let cint = imag(admittance) / (2 * pi * 10e9) * 1e15
echo "latch_cint_ff = $&cint"
.endc

.end
