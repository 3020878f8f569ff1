* haltrim-lna trim range: the op-based trim search and the calibrated current
.include include/static_dut.inc

.param vdd=1.2
.param c5=1 c4=0 c3=0 c2=0 c1=0 c0=0 hf=0 en=1

* pads and ports
cpadi rfin 0 80f
cpado rfout 0 80f
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* trim search on the preamp's dc sign, half cell off, the logic levels set by alter
* so that the netlist is parsed once
let supply = @vdd[dc]
let code = 0
let weight = 32
while weight >= 1
  let trial = code + weight
  let level = floor(trial/32)*supply
  alter vc5 dc = level
  let level = (floor(trial/16) - 2*floor(trial/32))*supply
  alter vc4 dc = level
  let level = (floor(trial/8) - 2*floor(trial/16))*supply
  alter vc3 dc = level
  let level = (floor(trial/4) - 2*floor(trial/8))*supply
  alter vc2 dc = level
  let level = (floor(trial/2) - 2*floor(trial/4))*supply
  alter vc1 dc = level
  let level = (trial - 2*floor(trial/2))*supply
  alter vc0 dc = level
  op
  if v(xtop.xcmp.pre_a) < v(xtop.xcmp.pre_b)
    let code = trial
  end
  destroy
  let weight = weight/2
end

* calibrated state, bit 0 set again because a rejected last trial leaves it high
let level = (code - 2*floor(code/2))*supply
alter vc0 dc = level
let level = supply
alter vhf dc = level
alter ven dc = 0
op

* a missing vector only warns and reads as false in an if, which would leave code at 0,
* so the comparator's nodes and both currents are checked before any figure
let valid = 0
if v(xtop.xcmp.pre_a) > -1e3
  if v(xtop.xcmp.pre_b) > -1e3
    if -i(vddrf) > 0
      if i(vmiref) > 0
        let valid = 1
      end
    end
  end
end

* m1's current against 16 times the pin's, as an absolute error
if valid > 0
  let i_m1 = -i(vddrf)
  let i_error = 100*abs(i_m1/(16*i(vmiref)) - 1)
  let i_m1_ma = 1e3*i_m1
  let margin = code
  if 63 - code < margin
    let margin = 63 - code
  end
  echo "code = $&code"
  echo "code_margin = $&margin"
  echo "i_error_pct = $&i_error"
  echo "i_m1_ma = $&i_m1_ma"
else
  echo "error: no comparator nodes, or m1's or the iref pin's current is not positive"
end
.endc
.end
