ideal conversion of both channels against the generated clock and ramps

.param vdd=3.3
.include settings.inc
.include clock.inc
.include ramp_ox.inc
.include ramp_red.inc

* capacitors released at 0 from their start levels
cox vc_ox 0 {capacitance} ic=2.0
iox vc_ox 0 {iin}
cred vc_red 0 {capacitance} ic=0.2
ired 0 vc_red {iin}

* comparators, positive once the capacitor has crossed its ramp
bcompare_ox compare_ox 0 v = v(ref_ox) - v(vc_ox)
bcompare_red compare_red 0 v = v(vc_red) - v(ref_red)

* the bridges' default delay of 1 ns would move the sampling instant
aclock [clk] [dclk] clock_bridge
acompare [compare_ox compare_red] [dox dred] compare_bridge
.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model compare_bridge adc_bridge(in_low=-1n in_high=1n rise_delay=1p fall_delay=1p)

* J samples the comparator on each rising edge and K is held low, so the
* first decision stays
alow dlow low_source
.model low_source d_pulldown
alatch_ox dox dlow dclk dlow dlow qox qox_n latch
alatch_red dred dlow dclk dlow dlow qred qred_n latch
.model latch d_jkff(clk_delay=1p set_delay=1p reset_delay=1p ic=0)
adone [qox qred] [done_ox done_red] done_bridge
.model done_bridge dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)

.control
tran 1u 780u 0 10u uic
meas tran ox_decision when v(done_ox)=0.5 rise=1
meas tran red_decision when v(done_red)=0.5 rise=1
echo "ox_decision_s = $&ox_decision"
echo "red_decision_s = $&red_decision"
.endc
.end
