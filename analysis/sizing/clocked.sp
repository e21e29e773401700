capacitances of the clocked devices, per micrometre of width at minimum length

.lib cornerMOShv.lib mos_tt
.temp 37
.param vdd=3.3

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* gates switched on, channel to ground or supply
xgate_n 0 vdd 0 0 sg13_hv_nmos w=1u l=0.45u
xgate_p vdd 0 vdd vdd sg13_hv_pmos w=1u l=0.4u

* drains at half the supply, gates off
xdrain_n half 0 0 0 sg13_hv_nmos w=1u l=0.45u
xdrain_p half vdd vdd vdd sg13_hv_pmos w=1u l=0.4u
xdrain_pair half 0 0 0 sg13_hv_nmos w=10u l=6u

.control
option numdgt=9
op
let gate_n = @n.xgate_n.nsg13_hv_nmos[cgg] + @n.xgate_n.nsg13_hv_nmos[cgsol] + @n.xgate_n.nsg13_hv_nmos[cgdol]
let gate_p = @n.xgate_p.nsg13_hv_pmos[cgg] + @n.xgate_p.nsg13_hv_pmos[cgsol] + @n.xgate_p.nsg13_hv_pmos[cgdol]
let drain_n = @n.xdrain_n.nsg13_hv_nmos[cjd] + @n.xdrain_n.nsg13_hv_nmos[cgdol]
let drain_p = @n.xdrain_p.nsg13_hv_pmos[cjd] + @n.xdrain_p.nsg13_hv_pmos[cgdol]
let drain_pair = @n.xdrain_pair.nsg13_hv_nmos[cjd] + @n.xdrain_pair.nsg13_hv_nmos[cgdol]
echo "gate_n_f = $&gate_n"
echo "gate_p_f = $&gate_p"
echo "drain_n_f = $&drain_n"
echo "drain_p_f = $&drain_p"
echo "drain_pair_f = $&drain_pair"
.endc
.end
