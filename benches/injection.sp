reset switch charge injection without a dummy, for comparison with equation 3.9

.lib cornerMOShv.lib mos_tt
.temp 37
.param vdd=3.3
.param edge=10n

vdd vdd 0 {vdd}
vgate_red gate_red 0 pwl(0 {vdd} 1u {vdd} {1u+edge} 0)
vgate_ox gate_ox 0 pwl(0 0 1u 0 {1u+edge} {vdd})

vpre_red vpre_red 0 0.2
xrst_red vc_red gate_red vpre_red 0 sg13_hv_nmos w=0.3u l=1u ng=1 m=1
cnode_red vc_red 0 200f

vpre_ox vpre_ox 0 2.0
xrst_ox vc_ox gate_ox vpre_ox vdd sg13_hv_pmos w=0.3u l=1u ng=1 m=1
cnode_ox vc_ox 0 200f

.options method=gear reltol=1e-5 gmin=1e-15

.control
op
let vth_red = @n.xrst_red.nsg13_hv_nmos[vth]
let vth_ox = @n.xrst_ox.nsg13_hv_pmos[vth]
echo "vth_red_v = $&vth_red"
echo "vth_ox_v = $&vth_ox"
foreach edge 100p 10n
  alterparam edge = $edge
  reset
  tran 1n 3u
  meas tran red_before find v(vc_red) at=0.9u
  meas tran red_after find v(vc_red) at=2.5u
  meas tran ox_before find v(vc_ox) at=0.9u
  meas tran ox_after find v(vc_ox) at=2.5u
  let red_q = 200*(red_after - red_before)
  let ox_q = 200*(ox_after - ox_before)
  echo "red_edge_{$edge}_fc = $&red_q"
  echo "ox_edge_{$edge}_fc = $&ox_q"
end
.endc
.end
