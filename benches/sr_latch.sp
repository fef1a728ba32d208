Broadcoil sr_latch: power-up with EN low, truth table, delays
* VCTL ramps from 0 to vdd in 1 us with EN low (power-up). Inputs come through bench
* inverters (real edges); Q drives a 5 fF gate (the S_R driver's input).
.param vdd=1.8
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/gates.spice
.include ../ip/sr_latch.spice

* latch supply alone (its current is seen alone); bench drivers on their own, both ramp
VL vctl 0 PWL(0 0 1u {vdd})
VD vdrv 0 PWL(0 0 1u {vdd})

* inverted stimuli: EN, SET, RST = complement of these sources
VEN en_in 0 PWL(0 {vdd} 1800n {vdd} 1801n 0 2700n 0 2701n {vdd} 2900n {vdd} 2901n 0)
VSET set_in 0 PWL(0 {vdd} 1600n {vdd} 1601n 0 1700n 0 1701n {vdd} 2100n {vdd} 2101n 0 2200n 0 2201n {vdd} 2400n {vdd} 2401n 0 2500n 0 2501n {vdd})
VRST rst_in 0 PWL(0 {vdd} 1500n {vdd} 1501n 0 1700n 0 1701n {vdd} 1900n {vdd} 1901n 0 2000n 0 2001n {vdd} 2300n {vdd} 2301n 0 2600n 0 2601n {vdd} 2800n {vdd} 2801n 0)
XIEN en_in en vdrv 0 bc_inv
XISET set_in set vdrv 0 bc_inv
XIRST rst_in rst vdrv 0 bc_inv

XL set rst en q vctl 0 sr_latch
* load: the S_R driver's input, about 5 fF of gate
XLQ q lq vdrv 0 bc_inv wn=1 wp=2

* gear integration and reltol=1e-4, as in the window bench (latches flipped on large steps)
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(q) v(en) v(set) v(rst) v(vctl) i(VL)
tran 0.05n 3u 0 1n
meas tran vsup find v(vctl) at=1.2u
let vh = 0.5*vsup
* expected Q at each check time (EN SET RST set at the times in the stimuli)
*   1.2 us  EN=0 SET=0 RST=0 -> 1 (power-up, EN low)
*   1.58    EN=0 RST=1       -> 1
*   1.68    EN=0 SET=1 RST=1 -> 1
*   1.88    EN=1, inputs 0   -> 1 (holds)
*   1.98    RST=1            -> 0
*   2.08    inputs 0         -> 0 (holds)
*   2.18    SET=1            -> 1
*   2.28    inputs 0         -> 1 (holds)
*   2.38    RST=1            -> 0
*   2.48    SET=1 RST=1      -> 1 (closed wins)
*   2.58    RST=1            -> 0
*   2.68    inputs 0         -> 0 (holds)
*   2.78    EN=0             -> 1
*   2.88    EN=0 RST=1       -> 1
*   2.98    EN=1 RST=1       -> 0
compose tck values 1.2u 1.58u 1.68u 1.88u 1.98u 2.08u 2.18u 2.28u 2.38u 2.48u 2.58u 2.68u 2.78u 2.88u 2.98u
compose qex values 1 1 1 1 0 0 1 1 0 1 0 0 1 1 0
let i = 0
let truth_table_errors = 0
while i < 15
  let tt = tck[i]
  meas tran qv find v(q) at=$&tt
  let qb = 0
  if qv > vh
    let qb = 1
  end
  let e = qex[i]
  let tus = tt*1e6
  echo check $&i: t_us = $&tus q = $&qb expected = $&e
  if qb <> e
    let truth_table_errors = truth_table_errors + 1
  end
  let i = i + 1
end
print truth_table_errors
* Q at power-up, 50 ns after VCTL passes 90 %
meas tran t90 when v(vctl)=0.9*vsup rise=1
let t90p = t90 + 50n
meas tran q_powerup find v(q) at=$&t90p
let q_powerup_frac = q_powerup/vsup
print q_powerup_frac
* delays from the input at mid-rail to Q at mid-rail
meas tran rst_to_q_ns trig v(rst) val=$&vh rise=2 targ v(q) val=$&vh fall=1
meas tran set_to_q_ns trig v(set) val=$&vh rise=2 targ v(q) val=$&vh rise=2
meas tran en_to_q_ns trig v(en) val=$&vh fall=1 targ v(q) val=$&vh rise=4
let rst_to_q_ns = rst_to_q_ns*1e9
let set_to_q_ns = set_to_q_ns*1e9
let en_to_q_ns = en_to_q_ns*1e9
print rst_to_q_ns set_to_q_ns en_to_q_ns
* static current with Q held (2.0 to 2.09 us)
meas tran il avg i(VL) from=2.02u to=2.09u
let i_vctl_na = -il*1e9
print i_vctl_na
.endc
.end
