* sawdem whole circuit with the trim forced off its searched null
.param vdd=1.8 vin_pk=1.0 fc=20e6 depth=0.2 shift=0
.param latch=2.4u release=3.2u start=8u chip=2u low={(1-depth)/(1+depth)}
.param edge=150p

.include ../spice/sawdem.spice
.include coil.spice

* Supply and bias, up before the first operating point
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbias_rail bias_rail 0 {vdd}
ibias_source bias_rail ibias 10u

* Coil, its amplitude set by the chip pattern
vamp amp 0 pwl(0 1 1u 1)
xcoil ac1 ac2 amp bench_coil carrier={fc} peak={vin_pk}

* Pattern start marker for the measurement
* The pattern starts 4.8 us after hold is released, about as long as the
* logic leaves in the system bench, so the release step at hp has decayed.
vmark mark 0 pwl(0 0 {start} 0 {start+1n} 1)

* Trim, hold and hysteresis drivers with the output resistance of a small flop
* The search rewrites the trim sources, so their netlist values are only placeholders.
vtrim4 trim4_source 0 pwl(0 {vdd} 1u {vdd})
vtrim3 trim3_source 0 pwl(0 {vdd} 1u {vdd})
vtrim2 trim2_source 0 pwl(0 {vdd} 1u {vdd})
vtrim1 trim1_source 0 pwl(0 {vdd} 1u {vdd})
vtrim0 trim0_source 0 pwl(0 {vdd} 1u {vdd})
vhold hold_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
vhyst hyst_source 0 pwl(0 0 {latch} 0 {latch+edge} {vdd})
rtrim4 trim4_source trim4_logic 300
rtrim3 trim3_source trim3_logic 300
rtrim2 trim2_source trim2_logic 300
rtrim1 trim1_source trim1_logic 300
rtrim0 trim0_source trim0_logic 300
rhold hold_source hold_logic 300
rhyst hyst_source hyst_en_logic 300

* Rate low, transmitter off
vrate rate_logic 0 0
vtx tx_logic 0 0

* Circuit, with the loads the logic would present
xdut ac1 ac2 data clk_logic comp_logic trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic
+ hold_logic hyst_en_logic rate_logic tx_logic ibias vdd 0 sawdem
cdata data 0 20f
cclk clk_logic 0 5f
ccomp comp_logic 0 5f

* Run at ngspice's default reltol to save time; the chip errors stay those at 1e-4
.option reltol=1e-3

* Sparse solver and charge tolerance, as in the other whole-circuit decks
.option klu chgtol=1e-12

.csparam trim_high={vdd}
.csparam forced_shift={shift}
.csparam hold_release={release}
.csparam drive_edge={edge}

* Bits 1 0 0 1
.control
set num_threads=1
set chips = ( 1 0 0 1 0 1 1 0 )
.endc

.include chips.spice

.control
* Turn off the operating point's transient fallback, which would leave a
* trial that does not converge in a metastable state instead of failing
optran 1 1 1 0 1u 0

* Search for the null as the logic does, with hold high and hysteresis off
* Each trial is an operating point, where the carrier sine is at zero. A trial
* with no operating point, an undecided data level or hp more than 10 mV off
* vref stops the run before the trim file is written, so the post fails. hp
* rests at vref plus the high-pass OTA's offset while hold is high, so the
* bound is a few times that offset's spread and catches only a reset that fails.
set code = 0
set valid = 1
foreach weight 16 8 4 2 1
  let trial = $code + $weight
  let level4 = trim_high * (floor(trial / 16) - 2 * floor(trial / 32))
  let level3 = trim_high * (floor(trial / 8) - 2 * floor(trial / 16))
  let level2 = trim_high * (floor(trial / 4) - 2 * floor(trial / 8))
  let level1 = trim_high * (floor(trial / 2) - 2 * floor(trial / 4))
  let level0 = trim_high * (trial - 2 * floor(trial / 2))
  alter @vtrim4[pwl] = [ 0 $&level4 1e-6 $&level4 ]
  alter @vtrim3[pwl] = [ 0 $&level3 1e-6 $&level3 ]
  alter @vtrim2[pwl] = [ 0 $&level2 1e-6 $&level2 ]
  alter @vtrim1[pwl] = [ 0 $&level1 1e-6 $&level1 ]
  alter @vtrim0[pwl] = [ 0 $&level0 1e-6 $&level0 ]
  destroy all
  op
  strcmp unsolved $curplot const
  if $unsolved = 0
    set valid = 0
    echo search: trial $&trial found no operating point
  else
    let sense = v(data)
    let held = v(xdut.hp) - v(xdut.vref)
    echo search: trial $&trial data $&sense V hp less vref $&held V
    if sense < 0.1 * trim_high
      set code = "$&trial"
    else
      if sense < 0.9 * trim_high
        set valid = 0
      end
    end
    if abs(held) > 10m
      set valid = 0
    end
  end
end
let forced = $code + forced_shift
if forced < 0 | forced > 31
  set valid = 0
end
echo search: null code $code forced code $&forced

* Push, latch and release as the logic does, the forced code from release
if $valid = 1
  let after = hold_release + drive_edge
  let level4 = trim_high * (floor(forced / 16) - 2 * floor(forced / 32))
  let level3 = trim_high * (floor(forced / 8) - 2 * floor(forced / 16))
  let level2 = trim_high * (floor(forced / 4) - 2 * floor(forced / 8))
  let level1 = trim_high * (floor(forced / 2) - 2 * floor(forced / 4))
  let level0 = trim_high * (forced - 2 * floor(forced / 2))
  alter @vtrim4[pwl] = [ 0 $&trim_high $&hold_release $&trim_high $&after $&level4 ]
  alter @vtrim3[pwl] = [ 0 $&trim_high $&hold_release $&trim_high $&after $&level3 ]
  alter @vtrim2[pwl] = [ 0 $&trim_high $&hold_release $&trim_high $&after $&level2 ]
  alter @vtrim1[pwl] = [ 0 $&trim_high $&hold_release $&trim_high $&after $&level1 ]
  alter @vtrim0[pwl] = [ 0 $&trim_high $&hold_release $&trim_high $&after $&level0 ]
  echo null_code $code > trim.txt
  echo forced_code $&forced >> trim.txt
  destroy all
  save v(data) v(xdut.hp) v(xdut.vref) v(mark)
  tran 1n $&finish 0 1n
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  wrdata system_forced.txt v(data) v(xdut.hp) v(xdut.vref) v(mark)
else
  echo search: failed, so the pattern is not sent
end
.endc
.end
