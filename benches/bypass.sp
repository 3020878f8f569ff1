* on-resistance of rb's bypass in bias_dac at a mid code

* dac cells on the supply, the reference diode as the comparator's on the ideal sink
vsup vdd 0 {vdd}
xd1 iref iref vdd vdd sg13_lv_pmos w=105.5u l=1u ng=10
xd2 iref iref vdd vdd sg13_lv_pmos w=105.5u l=1u ng=10
xd3 iref iref vdd vdd sg13_lv_pmos w=105.5u l=1u ng=10
xd4 iref iref vdd vdd sg13_lv_pmos w=105.5u l=1u ng=10
isink iref 0 500u

* code 32, half cell off
vb5 b5_n 0 0
vb4 b4_n 0 {vdd}
vb3 b3_n 0 {vdd}
vb2 b2_n 0 {vdd}
vb1 b1_n 0 {vdd}
vb0 b0_n 0 {vdd}
vhalf half_n 0 {vdd}

* bypass closed and 1 ua into vg1, both changed by the steps below
vbypass bypass_n 0 0
itest 0 vg1 1u

xdac vg1 iref b5_n b4_n b3_n b2_n b1_n b0_n half_n bypass_n vdd 0 bias_dac

.control
* vg1 - vb at +1 and -1 ua, which takes out the drop of vg1's own leakage
let supply = @vsup[dc]
setplot const
let drop = vector(4)
let vg1_mid = 0
let state = 0
while state < 4
  let level = supply * floor(state / 2)
  let test = 1u - 2u * (state - 2 * floor(state / 2))
  alter vbypass dc = $&level
  alter itest dc = $&test
  op
  let const.drop[const.state] = v(vg1) - v(xdac.vb)
  if state = 0
    let const.vg1_mid = v(vg1)
  end
  destroy
  setplot const
  let state = state + 1
end

let closed = (drop[0] - drop[1]) / 2u
let open = (drop[2] - drop[3]) / 2u

* a closed path no lower than the open one leaves no switch to derive
if closed > 0 and open > closed
  let ron = closed * open / (open - closed)
  let ron_kohm = ron / 1k
  let closed_kohm = closed / 1k
  let open_kohm = open / 1k
  echo "ron_kohm = $&ron_kohm"
  echo "closed_kohm = $&closed_kohm"
  echo "open_kohm = $&open_kohm"
  echo "vg1_v = $&vg1_mid"
else
  echo "error: $&closed ohm closed against $&open ohm open between vb and vg1"
end
.endc
.end
