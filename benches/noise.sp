* sawdem comparator input noise at its trip point
.param vdd=1.8
.csparam half={vdd/2}

.include ../spice/sawdem_core.spice

* Supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

* Comparator input, vref less hp, with hp held through a small resistor
* The resistor overrides the high-pass OTA's output while the comparator's own
* noise is taken, and is opened for the noise at hp.
vinput vref drive dc 0 ac 1
rdrive drive hp 1m

* Current into the summing node, which sets hp through Rf once hp is free
iinput 0 sum dc 0 ac 1

* Control from kit cells: hysteresis off, hold low, code 16
vhigh high 0 {vdd}
xhyst 0 0 0 vdd vdd hyst_en sky130_fd_sc_hd__buf_1
xhold 0 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1
xtrim4 high 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xtrim3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xtrim2 0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xtrim1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xtrim0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1

* Reference and core, with the envelope inputs at rest
xref vref vbias ibias vdd 0 sawdem_ref
xcore vbias vbias hp sum vref hold hyst_en 0 trim4 trim3 trim2 trim1 trim0 out ibias vdd 0 sawdem_core

* Output load: one buf_2 and its wire
xload out 0 0 vdd vdd data sky130_fd_sc_hd__buf_2
cwire out 0 5f
cdata data 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Find the trip point by bisection of the input voltage, out rising with it
set low = -0.02
set high = 0.02
let step = 0
while step < 32
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vinput dc = $middle
  op
  let level = v(out)
  if level > half
    set high = "$middle"
  else
    set low = "$middle"
  end
  destroy $curplot
  let step = step + 1
end
op
let trip_mv = $middle * 1e3
let held_error = abs(v(out) - half)
set trip_mv = "$&trip_mv"
set held_error = "$&held_error"
echo "noise: trip point $trip_mv mV with hp held, out $&v(out) V"

* Refer the comparator's own noise at out through its gain at 1 kHz
noise v(out) vinput dec 20 1k 10G
let output_rms = onoise_total
set output_rms = "$&output_rms"
setplot previous
set held_plot = $curplot
let gain = onoise_spectrum / inoise_spectrum
let gain_low = gain[0]
let weight = (gain / gain_low)^2
let band_area = integ(weight)
let band_mhz = band_area[length(band_area) - 1] * 1e-6
let input_uv = $output_rms / gain_low * 1e6
let density_nv = inoise_spectrum * 1e9
* Point 60 is 1 MHz at 20 points a decade from 1 kHz
let density_1k = density_nv[0]
let density_1m = density_nv[60]
set gain_low = "$&gain_low"
set band_mhz = "$&band_mhz"
set input_uv = "$&input_uv"
set density_1k = "$&density_1k"
set density_1m = "$&density_1m"
wrdata noise_input.txt density_nv

* Free hp and pull the input about 11 mV below the trip point (4 nA in Rf),
* because out at its trip point couples back into hp and would hide the noise
* of the path ahead
alter vinput dc = 0
alter rdrive = 1e12
alter iinput dc = -4e-9
op
let free_error = abs(v(out) - half)
set free_error = "$&free_error"
echo "noise: hp free at $&v(hp) V against vref $&v(vref) V, out $&v(out) V"

* Weight the noise at hp by the comparator's band
noise v(vref, hp) iinput dec 20 1k 10G
setplot previous
let hp_density_1k = onoise_spectrum[0] * 1e9
let hp_area = integ(onoise_spectrum^2 * {$held_plot}.weight)
let hp_uv = sqrt(hp_area[length(hp_area) - 1]) * 1e6
let operation_uv = sqrt(hp_uv^2 + $input_uv^2)
let operation_mv = operation_uv * 1e-3
set hp_density_1k = "$&hp_density_1k"
set hp_uv = "$&hp_uv"
set operation_uv = "$&operation_uv"
set operation_mv = "$&operation_mv"

* Print the figures only with out balanced at the trip point, then far from it
if $held_error < 0.1
  echo "trip_mv = $trip_mv"
  echo "gain_low = $gain_low"
  echo "noise_band_mhz = $band_mhz"
  echo "input_noise_uv = $input_uv"
  echo "density_1k_nv = $density_1k"
  echo "density_1m_nv = $density_1m"
  if $free_error > 0.5
    echo "hp_noise_uv = $hp_uv"
    echo "operation_noise_uv = $operation_uv"
    echo "noise: noise_mv is an estimate from .noise at the trip point"
    echo "noise_mv = $operation_mv"
    echo "hp_density_1k_nv = $hp_density_1k"
  end
end
.endc
.end
