* sawdem clock squarer idle with input noise, then a late carrier
.param vdd=1.8 vin_pk=1.0 fc=2.0e7
.param ramp=1u carrier=8u stop=11u
.param noise_step=1n noise_sigma=0

* Inject three times the noise estimate, so that a few microseconds of idle
* time reach the peaks that a long one would
.csparam noise_scale=3
.csparam noise_step={noise_step}

* Supply ramped from zero, with its DC value for the noise analysis
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u
xref vref vbias ibias vdd 0 sawdem_ref

* Antiphase carrier through 50 ohm at each pad, from 8 us on
vcarrier1 source1 0 sin(0 {vin_pk} {fc} {carrier})
vcarrier2 source2 0 sin(0 {-vin_pk} {fc} {carrier})
rsource1 source1 pad1 50
rsource2 source2 pad2 50
xatten1 pad1 a1 vbias vdd 0 sawdem_atten
xatten2 pad2 a2 vbias vdd 0 sawdem_atten

* Seeded noise at a1 through 10 kohm, which takes under 1% of the carrier
vnoise noise vbias dc 0 ac 1 trrandom(2 {noise_step} 0 {noise_sigma} 0)
rnoise noise a1 10k

* Squarer and its logic load
xclock a1 a2 clk vdd 0 sawdem_clksq
xload clk 0 0 vdd vdd clk_logic sky130_fd_sc_hd__buf_2
cwire clk_logic 0 5f

.tran 0.5n {stop} 0 0.5n

.control
set num_threads=1

* Estimate the noise of n1 and its gain from the noise source
op
noise v(xclock.n1) vnoise dec 20 1k 10G
setplot noise1
let gain_squared = (onoise_spectrum / inoise_spectrum)^2
let gain_area = integ(gain_squared)
let band = gain_area[length(gain_area) - 1]
let estimate = noise2.onoise_total
echo "n1_noise_v $&estimate" > clock_late_noise.txt

* Size the source so that n1 sees noise_scale times the estimate
* A held random sequence of step T has a one-sided density of 2 sigma^2 T.
let sigma = noise_scale * estimate / sqrt(2 * noise_step * band)
echo "source sigma $&sigma V"
alterparam noise_sigma = $&sigma
reset

* Run the transient, keeping only what the measurement needs
save v(clk) v(xclock.n1)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata clock_late.txt v(clk) v(xclock.n1)
.endc
.end
