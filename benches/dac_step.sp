* steps of the bias dac between adjacent codes

* dac cells on vsup alone, so that its current is theirs
vsup vdd 0 {vdd}
vref vdd_ref 0 {vdd}

* reference diode as the comparator's, fed by the ideal sink
xd1 iref iref vdd_ref vdd_ref sg13_lv_pmos w=105.5u l=1u ng=10
xd2 iref iref vdd_ref vdd_ref sg13_lv_pmos w=105.5u l=1u ng=10
xd3 iref iref vdd_ref vdd_ref sg13_lv_pmos w=105.5u l=1u ng=10
xd4 iref iref vdd_ref vdd_ref sg13_lv_pmos w=105.5u l=1u ng=10
isink iref 0 500u

* code bits, active low, half cell off
vb5 b5_n 0 {vdd}
vb4 b4_n 0 {vdd}
vb3 b3_n 0 {vdd}
vb2 b2_n 0 {vdd}
vb1 b1_n 0 {vdd}
vb0 b0_n 0 {vdd}
vhalf half_n 0 {vdd}

* rb's bypass open
vbypass bypass_n 0 {vdd}

xdac vg1 iref b5_n b4_n b3_n b2_n b1_n b0_n half_n bypass_n vdd 0 bias_dac

.control
* every run's plot is dropped at once, so the loop's vectors live in const
setplot const
let supply = @vsup[dc]
let current = vector(64)
let code = 0
while code < 64
  let level5 = supply * (1 - floor(code / 32) + 2 * floor(code / 64))
  let level4 = supply * (1 - floor(code / 16) + 2 * floor(code / 32))
  let level3 = supply * (1 - floor(code / 8) + 2 * floor(code / 16))
  let level2 = supply * (1 - floor(code / 4) + 2 * floor(code / 8))
  let level1 = supply * (1 - floor(code / 2) + 2 * floor(code / 4))
  let level0 = supply * (1 - code + 2 * floor(code / 2))
  alter vb5 dc = $&level5
  alter vb4 dc = $&level4
  alter vb3 dc = $&level3
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  op
  let const.current[const.code] = -i(vsup)
  destroy
  setplot const
  let code = code + 1
end

let steps = current[1,63] - current[0,62]
let mean_step = (current[63] - current[0]) / 63
let full_scale = current[63] / 500u
let zero_code = current[0] / 500u

* figures only for a dac that rises over the codes, since the mean step scales them
if mean_step > 0
  let step_max = vecmax(steps) / mean_step
  let step_min = vecmin(steps) / mean_step
  echo "step_max_lsb = $&step_max"
  echo "step_min_lsb = $&step_min"
  echo "full_scale_iref = $&full_scale"
  echo "zero_code_iref = $&zero_code"
else
  echo "error: the dac current does not rise from code 0 to code 63"
end
.endc
.end
