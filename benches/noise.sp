* haltrim-lna noise figure after the trim search
.options sparse
.include include/static_dut.inc

.param vdd=1.2
.param c5=1 c4=0 c3=0 c2=0 c1=0 c0=0 hf=0 en=1

* pads, with the source and load noiseless
* the source noise is added at 290 k in the reduction, since a resistor's own temp does not hold it there
cpadi rfin 0 80f
cpado rfout 0 80f
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0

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
noise v(rfout) vsrc lin 401 1e9 9e9
setplot noise1
wrdata noise.dat inoise_spectrum
print code
.endc
.end
