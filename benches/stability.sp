* haltrim-lna stability over every dac state
.include include/static_dut.inc

.param vdd=1.2
.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0 hf=0 en=0

* pads and ports
cpadi rfin 0 80f
cpado rfout 0 80f
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* a third port at m2's source gives its driving-point impedance from the same sweep;
* at 1 meg it moves the two-port's s-parameters by about 1e-4
vp3 xtop.xcore.d1 0 dc 0 ac 0 portnum 3 z0 1meg

.control
set wr_singlescale
set wr_vecnames

* the gate loop's wiring at twice its estimate, where k has the least margin
let gate_wiring = 100p
alter l.xtop.xcore.lw_gate = $&gate_wiring

* every code as the search visits it, half cell off with the replica and comparator on,
* and as it stays after calibration, half cell on with both off
* the logic levels are set with alter, which needs no reset, so the netlist is parsed once
let supply = @vdd[dc]
let code = 0
while code < 64
  let half = 0
  while half < 2
    let level = floor(code/32)*supply
    alter vc5 dc = level
    let level = (floor(code/16) - 2*floor(code/32))*supply
    alter vc4 dc = level
    let level = (floor(code/8) - 2*floor(code/16))*supply
    alter vc3 dc = level
    let level = (floor(code/4) - 2*floor(code/8))*supply
    alter vc2 dc = level
    let level = (floor(code/2) - 2*floor(code/4))*supply
    alter vc1 dc = level
    let level = (code - 2*floor(code/2))*supply
    alter vc0 dc = level
    let level = half*supply
    alter vhf dc = level
    let level = (1 - half)*supply
    alter ven dc = level
    if code < 10
      set state = "c0{$&code}_h{$&half}"
    else
      set state = "c{$&code}_h{$&half}"
    end
    * log grid, 40 points a decade, 6 percent steps across the feed's and the gate loop's resonances;
    * it stops past 40 GHz because the last point of a decade grid falls short of its stop
    sp dec 40 0.1e9 43e9
    let zd1 = 1meg*(1 + s_3_3)/(1 - s_3_3)
    wrdata stab_{$state}.dat s_1_1 s_2_1 s_1_2 s_2_2
    wrdata loop_{$state}.dat zd1
    destroy all
    let half = half + 1
  end
  let code = code + 1
end
echo states_done = 128

* the search's trials of bits 5 to 2 with rb bypassed, every code with its lower two bits clear
alter vhf dc = 0
alter ven dc = supply
alter vbp dc = supply
let code = 0
while code < 64
  let level = floor(code/32)*supply
  alter vc5 dc = level
  let level = (floor(code/16) - 2*floor(code/32))*supply
  alter vc4 dc = level
  let level = (floor(code/8) - 2*floor(code/16))*supply
  alter vc3 dc = level
  let level = (floor(code/4) - 2*floor(code/8))*supply
  alter vc2 dc = level
  alter vc1 dc = 0
  alter vc0 dc = 0
  if code < 10
    set state = "c0{$&code}_h0_bypass"
  else
    set state = "c{$&code}_h0_bypass"
  end
  sp dec 40 0.1e9 23e9
  wrdata stab_{$state}.dat s_1_1 s_2_1 s_1_2 s_2_2
  destroy all
  let code = code + 4
end
alter vbp dc = 0
echo bypass_states_done = 16

* package stress: 40 ph from the pad to the board and k = 0.5 between the ground bonds,
* gate wiring back at its estimate, on every eighth code and the top one
alter lpad = 40p
alter kbond k = 0.5
alter l.xtop.xcore.lw_gate = 50p
let code = 0
while code < 65
  if code > 63
    let code = 63
  end
  let half = 0
  while half < 2
    let level = floor(code/32)*supply
    alter vc5 dc = level
    let level = (floor(code/16) - 2*floor(code/32))*supply
    alter vc4 dc = level
    let level = (floor(code/8) - 2*floor(code/16))*supply
    alter vc3 dc = level
    let level = (floor(code/4) - 2*floor(code/8))*supply
    alter vc2 dc = level
    let level = (floor(code/2) - 2*floor(code/4))*supply
    alter vc1 dc = level
    let level = (code - 2*floor(code/2))*supply
    alter vc0 dc = level
    let level = half*supply
    alter vhf dc = level
    let level = (1 - half)*supply
    alter ven dc = level
    if code < 10
      set state = "c0{$&code}_h{$&half}"
    else
      set state = "c{$&code}_h{$&half}"
    end
    sp dec 40 0.1e9 23e9
    wrdata stress_{$state}.dat s_1_1 s_2_1 s_1_2 s_2_2
    destroy all
    let half = half + 1
  end
  let code = code + 8
end
echo stress_states_done = 18
.endc
.end
