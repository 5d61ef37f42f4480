* written by vernal_tick.sizing.decks.point_deck at commit ec93cb2, one point a process,
* for the equality test of the grouped decks; {library} stands for the kit's model library
* sizing point ff 0 C 1.8 V: starve 28x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/17.5 N 2x0.42/17.5, load 9.1x9.1 um
.lib {library} ff
.options gmin=1e-18 abstol=1e-16
.temp 0

.subckt vt_stage IN OUT VDD VSS
XMSTARVE OUT VSS foot VSS sky130_fd_pr__nfet_01v8 W=280 L=0.5 nf=28 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMNSW foot IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMHEAD headp VSS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMPSW OUT IN headp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
.ends
.subckt vt_buffer IN OUT VDD VSS
XMND1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=17.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMN1 OUT IN mid VSS sky130_fd_pr__nfet_01v8 W=0.42 L=17.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMN2 mid IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=17.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMND2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=17.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMPD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=17.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMP1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=17.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMPD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=17.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
.ends

* stage transfer
vdd_t sup_t 0 1.8
vin_t in_t 0 0
xt in_t out_t sup_t 0 vt_stage

* stage pull-up with its output held at mid-supply
vdd_u sup_u 0 1.8
vin_u in_u 0 0
vout_u out_u 0 0.9
xu in_u out_u sup_u 0 vt_stage

* ring node: driving stage with its input high, next stage's gates, MIM load
vdd_r sup_r 0 1.8
vhi_r hi_r 0 1.8
vnode_r node_r 0 dc 0 ac 1
xr hi_r node_r sup_r 0 vt_stage
vdd_rx sup_rx 0 1.8
vlow_r low_r 0 0
xr_next node_r low_r sup_rx 0 vt_stage
xr_load node_r 0 sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1

* buffer input node: driving stage and next stage's gates; the buffer gates
* come from the charge section below
vdd_b sup_b 0 1.8
vhi_b hi_b 0 1.8
vnode_b node_b 0 dc 0 ac 1
xb hi_b node_b sup_b 0 vt_stage
vdd_bx sup_bx 0 1.8
vlow_b low_b 0 0
xb_next node_b low_b sup_bx 0 vt_stage

* buffer input charge along a slow fall of its input, output free with the
* bench load, so that the Miller charge of the output edge is counted
vdd_q sup_q 0 1.8
vin_q in_q 0 pwl(0 1.8 0.1 0)
xq in_q out_q sup_q 0 vt_buffer
xq_load out_q 0 sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08

* buffer transfer and supply current
vdd_f sup_f 0 1.8
vin_f in_f 0 0
xf in_f out_f sup_f 0 vt_buffer

* buffer output node with its input low
vdd_o sup_o 0 1.8
vin_o in_o 0 0
vout_o out_o 0 dc 0 ac 1
xo in_o out_o sup_o 0 vt_buffer

* buffer gates alone, and one MIM load alone
vdd_g sup_g 0 1.8
vgate_g gate_g 0 dc 0.9 ac 1
vgout_g gout_g 0 0.9
xg gate_g gout_g sup_g 0 vt_buffer
vmim_m mim_m 0 dc 0.9 ac 1
xm mim_m 0 sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vin_t 0 1.8 0.001
wrdata transfer.txt v(out_t) i(vdd_t)
dc vin_u 0 1.8 0.002
wrdata pull_up.txt i(vout_u)
dc vnode_r 0 1.8 0.005
wrdata ring_node.txt i(vnode_r) i(vdd_r)
dc vnode_b 0 1.8 0.005
wrdata buffer_node.txt i(vnode_b) i(vdd_b)
dc vin_f 0 1.8 0.001
wrdata buffer.txt v(out_f) i(vdd_f)
option abstol=1e-12
tran 2.5e-05 0.1 0 0.0001
wrdata buffer_charge.txt v(in_q) i(vin_q)
option abstol=1e-16
foreach level 0 0.15 0.3 0.45 0.6 0.75 0.9 1.05 1.2 1.35 1.5 1.65 1.8
  alter vnode_r dc = $level
  alter vnode_b dc = $level
  alter vout_o dc = $level
  ac lin 1 1000 1000
  let c_ring = -imag(i(vnode_r))/(2*pi*1000)
  let c_buffer = -imag(i(vnode_b))/(2*pi*1000)
  let c_out = -imag(i(vout_o))/(2*pi*1000)
  let c_gate = -imag(i(vgate_g))/(2*pi*1000)
  let c_mim = -imag(i(vmim_m))/(2*pi*1000)
  echo "cap $level $&c_ring $&c_buffer $&c_out $&c_gate $&c_mim"
end
echo "sizing_point_end"
quit
.endc
.end
