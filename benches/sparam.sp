* haltrim-lna s-parameters after the trim search
.include include/static_dut.inc

.param vdd=1.2
.param c5=1 c4=0 c3=0 c2=0 c1=0 c0=0 hf=0 en=1

* pads and ports
cpadi rfin 0 80f
cpado rfout 0 80f
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames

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
print -i(vddrf)
sp lin 240 0.1e9 12e9
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
print code

* l3 shorted by its parallel resistance at the same operating point
alter r.xtop.xcore.xl3.rp = 1m
sp lin 240 0.1e9 12e9
wrdata sp_l3short.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
