behavioural fractional-N loop at N = 17.25 with the MASH and divider through d_cosim
.include header.spice
.include cells.spice
.option method=trap

.param fref=250meg f0=4.3125g v0=0.35 kvco=1.7g icp=128u
* With the pump off, a reference delay of 550p leaves a mean error of 199.9 ps
* over whole modulator patterns, so the loop starts 200 ps from lock.
.param ref_delay=550p

* built by make logic, linked into the run folder by tools/spice.py
.model loop_logic d_cosim simulation="logic/loop_behav_n17p25.so" delay=1p

* reference and logic reset
vref ref 0 pulse(0 {vdd} {ref_delay} 20p 20p {0.5/fref-20p} {1/fref})
vrst rst 0 pwl(0 0 10p 0 20p {vdd} 400p {vdd} 410p 0)

* pfd inputs, both through the same bridge so their delays cancel
apfd_in [ref fb rst] [ref_d fb_d rst_d] edge_bridge
.model edge_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* tri-state pfd
apull high logic_high
.model logic_high d_pullup
aup high ref_d null pfd_reset up null pfd_flop
adn high fb_d null pfd_reset dn null pfd_flop
.model pfd_flop d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p
aand [up dn] pfd_reset reset_gate
.model reset_gate d_and rise_delay=40p fall_delay=5p

* pump
apump [up dn] [up_a dn_a] pump_bridge
.model pump_bridge dac_bridge out_low=0 out_high=1 t_rise=5p t_fall=5p
bpump 0 vctrl i = {icp}*(v(up_a) - v(dn_a))

* loop filter, no gear
c2 vctrl 0 {5p*cap_scale} ic={v0}
r1 vctrl zero {1.5k*res_scale}
c1 zero 0 {100p*cap_scale} ic={v0}

* ring as a phase integrator, in cycles on 1 pF
bring 0 phase i = 1p*({f0} + {kvco}*(v(vctrl) - {v0}))
cphase phase 0 1p ic=0.75
bwave wave 0 v = sin(2*pi*v(phase))
aring [wave] [ring_d] ring_bridge
.model ring_bridge adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* divider and modulator
alogic [ring_d rst_d] [fb_out m4 m3 m2 m1 m0] loop_logic
afb [fb_out] [fb] fb_bridge
.model fb_bridge dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

.save v(ref) v(fb) v(vctrl)

.control
tran 1p 1u 0 1p uic
write loop_frac_behav.raw v(ref) v(fb) v(vctrl)

* error at every pfd edge from edge 10, a whole number of patterns of 8
let half = vecmax(v(ref))/2
let patterns = 30
let edge = 10
let failures = 0
let total = 0
let pattern_total = 0
repeat $&patterns
  let pattern_first = edge
  repeat 8
    let t_ref = -1
    let t_fb = -1
    meas tran t_ref when v(ref)=$&half rise=$&edge
    meas tran t_fb when v(fb)=$&half rise=$&edge
    if t_ref < 0 or t_fb < 0
      let failures = failures + 1
    end
    let ref_ns = t_ref*1e9
    let fb_ns = t_fb*1e9
    let error_ps = (t_ref - t_fb)*1e12
    echo "edge $&edge ref_ns $&ref_ns fb_ns $&fb_ns error_ps $&error_ps"
    let pattern_total = pattern_total + error_ps
    if edge >= 218
      let total = total + error_ps
    end
    let edge = edge + 1
  end
  let pattern_mean = pattern_total/8
  echo "pattern from edge $&pattern_first mean_ps $&pattern_mean"
  let pattern_total = 0
end

* figures over the last 32 reference cycles
echo "edge_failures = $&failures"
if failures = 0
  let mean_error_ps = total/32
  echo "phase_error_mean_ps = $&mean_error_ps"
else
  echo "phase error not measured, edges missing"
end
rusage time
.endc
.end
