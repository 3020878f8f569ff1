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
* trim search, then the calibrated state
set sourcepath = ( $sourcepath $ROOT/benches/include )
trim_search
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
  echo "code_margin = $&margin"
  echo "i_error_pct = $&i_error"
  echo "i_m1_ma = $&i_m1_ma"
else
  echo "error: no comparator nodes, or m1's or the iref pin's current is not positive"
end
.endc
.end
