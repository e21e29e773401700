settling devices: drive with the electrode 100 mV off, and off-state leakage

.lib cornerMOShv.lib mos_tt
.temp 37
.param vdd=3.3

vdd vdd 0 {vdd}
vpre_red vpre_red 0 0.2

* oxidation sink, electrode 100 mV above the lowest and the highest set point
vgate_ox gate_ox 0 0
vdrain_ox_low we_ox_low 0 0.4
vdrain_ox_high we_ox_high 0 0.8
xsink_low we_ox_low gate_ox 0 0 sg13_hv_nmos w=0.3u l=4u
xsink_high we_ox_high gate_ox 0 0 sg13_hv_nmos w=0.3u l=4u

* the same sink with its source on vpre_red, so that a gate at vss is 0.2 V below it
vdrain_ox_low_raised we_ox_low_raised 0 0.4
vdrain_ox_high_raised we_ox_high_raised 0 0.8
xsink_low_raised we_ox_low_raised gate_ox vpre_red 0 sg13_hv_nmos w=0.3u l=4u
xsink_high_raised we_ox_high_raised gate_ox vpre_red 0 sg13_hv_nmos w=0.3u l=4u

* reduction source, electrode 100 mV below the highest and the lowest set point
vgate_red vdd gate_red 0
vdrain_red_high we_red_high 0 2.4
vdrain_red_low we_red_low 0 1.4
xsource_high we_red_high gate_red vdd vdd sg13_hv_pmos w=0.3u l=4u
xsource_low we_red_low gate_red vdd vdd sg13_hv_pmos w=0.3u l=4u

* the same source as a stack of two
vdrain_red_high_stacked we_red_high_stacked 0 2.4
vdrain_red_low_stacked we_red_low_stacked 0 1.4
xsource_high_top middle_high gate_red vdd vdd sg13_hv_pmos w=0.3u l=4u
xsource_high_bottom we_red_high_stacked gate_red middle_high vdd sg13_hv_pmos w=0.3u l=4u
xsource_low_top middle_low gate_red vdd vdd sg13_hv_pmos w=0.3u l=4u
xsource_low_bottom we_red_low_stacked gate_red middle_low vdd sg13_hv_pmos w=0.3u l=4u

.options gmin=1e-15 abstol=1e-16
.control
set wr_singlescale
set wr_vecnames
option numdgt=9

dc vgate_ox 0 2.8 5m
let drive = -i(vdrain_ox_low)
let leak = -i(vdrain_ox_high)
let drive_raised = -i(vdrain_ox_low_raised)
let leak_raised = -i(vdrain_ox_high_raised)
wrdata settle_ox.txt drive leak drive_raised leak_raised
destroy all

dc vgate_red 0 2.8 5m
let drive = i(vdrain_red_high)
let leak = i(vdrain_red_low)
let drive_stacked = i(vdrain_red_high_stacked)
let leak_stacked = i(vdrain_red_low_stacked)
wrdata settle_red.txt drive leak drive_stacked leak_stacked
.endc
.end
