fib3x gate drive, read-back and phase timing with vout held, from the running state
* the converter with a zero-volt source on every supply pin of its drive, logic and
* read-back (written by benches/modelbench.py), pumping into a source at vout
.param vout_drop=0.33
.csparam periods=16

.option method=gear reltol=1e-3
.include benches/running.inc
vhold vout 0 {3*vdd - vout_drop}
.csparam clk_period={clk_period}

.control
save v(vout) v(vin) v(xdut.t2) v(xdut.xcore.g2) v(xdut.xcore.g4) v(xdut.xcore.g7) i(vclk_pin) i(vhold)
save i(v.xdut.xcore.vm_xlsa_vout) i(v.xdut.xcore.vm_xlsb_vout) i(v.xdut.xcore.vm_xdrv_vout) i(v.xdut.xcore.vm_xrb_vout)
save i(v.xdut.xcore.vm_xdrv_t2) i(v.xdut.xcore.vm_xdrv_vin) i(v.xdut.xcore.vm_xrb_vin)
save i(v.xdut.vm_xnolap_vin) i(v.xdut.vm_xctrl_vin)
let period = clk_period
let window = 4
let first_edge = clk_period/4 + 0.5n
let window_to = first_edge + periods*period
let window_from = window_to - window*period
let stop = window_to + 1n
tran 0.2n $&stop uic

let reached = time[length(time)-1]
if reached lt stop - 0.1n
  echo "error: simulation stopped at $&reached s, before its end"
  quit 1
end

* a switch counts as on while its gate is past half of vout
let half = v(vout)[0]/2
let on2 = v(xdut.xcore.g2) gt half
let on4 = v(xdut.xcore.g4) lt half
let on7 = v(xdut.xcore.g7) lt half
meas tran duty_s2 avg on2 from=$&window_from to=$&window_to
meas tran duty_s4 avg on4 from=$&window_from to=$&window_to
meas tran duty_s7 avg on7 from=$&window_from to=$&window_to

* charge a period on each supply pin
let clock_charging = (i(vclk_pin) + abs(i(vclk_pin)))/2
meas tran i_clock avg clock_charging from=$&window_from to=$&window_to
meas tran i_lsa avg i(v.xdut.xcore.vm_xlsa_vout) from=$&window_from to=$&window_to
meas tran i_lsb avg i(v.xdut.xcore.vm_xlsb_vout) from=$&window_from to=$&window_to
meas tran i_drv_vout avg i(v.xdut.xcore.vm_xdrv_vout) from=$&window_from to=$&window_to
meas tran i_rb_vout avg i(v.xdut.xcore.vm_xrb_vout) from=$&window_from to=$&window_to
meas tran i_drv_t2 avg i(v.xdut.xcore.vm_xdrv_t2) from=$&window_from to=$&window_to
meas tran i_drv_vin avg i(v.xdut.xcore.vm_xdrv_vin) from=$&window_from to=$&window_to
meas tran i_rb_vin avg i(v.xdut.xcore.vm_xrb_vin) from=$&window_from to=$&window_to
meas tran i_nolap avg i(v.xdut.vm_xnolap_vin) from=$&window_from to=$&window_to
meas tran i_ctrl avg i(v.xdut.vm_xctrl_vin) from=$&window_from to=$&window_to
meas tran i_hold avg i(vhold) from=$&window_from to=$&window_to
let q_vout = (i_lsa + i_lsb + i_drv_vout + i_rb_vout)*period
let q_t2 = i_drv_t2*period
let q_drivers = i_drv_vin*period
let q_readback = i_rb_vin*period
let q_phase = i_nolap*period
let q_logic = i_ctrl*period
let q_clock = i_clock*period
let i_out = i_hold
let v_held = v(vout)[0]
echo "duty_s2 = $&duty_s2"
echo "duty_s4 = $&duty_s4"
echo "duty_s7 = $&duty_s7"
echo "charge_vout_c = $&q_vout"
echo "charge_t2_c = $&q_t2"
echo "charge_drivers_c = $&q_drivers"
echo "charge_readback_c = $&q_readback"
echo "charge_phase_c = $&q_phase"
echo "charge_logic_c = $&q_logic"
echo "charge_clock_c = $&q_clock"
echo "period_s = $&period"
echo "held_vout_v = $&v_held"
echo "held_iout_a = $&i_out"
.endc
.end
