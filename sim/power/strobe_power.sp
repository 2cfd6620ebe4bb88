strobe_power : strobe path power by block and slave charge by stage
* ------------------------------------------------------------------
* strobe_power.sp : strobe path power by block and by slave stage
* ------------------------------------------------------------------

.include $ROOT/spice/dcdl_cell.spice
.include $ROOT/spice/strobe_path.spice

.param period = 2.5n
.param start  = 2n
.param first  = 10n
.param cycles = 8

.csparam t_first={first}
.csparam t_last={first + cycles*period}
.csparam edges={2*cycles}
.csparam supply={vdd}
.csparam per={period}

.option method=trap

* ------------------------------------------------------------------
* pad, reference, gate and slave code
* ------------------------------------------------------------------
* The strobe matches the loop bench: SSTL_18 through 50 ohm, 500 ps
* edges, gate open before the first edge. Code 28 is the slave code in
* lock at 400 MHz and tt.
vdqs    dqs_src   0         pulse(0.4 1.4 {start} 500p 500p {period/2 - 500p} {period})
rdqs    dqs_src   dqs_in    50
cpad    dqs_in    0         1p
vvref   vref      0         0.9
vgate   dqs_gate  0         pwl(0 0 1n 0 1.05n {vdd})

vb0     slave0    0         0
vb1     slave1    0         0
vb2     slave2    0         {vdd}
vb3     slave3    0         {vdd}
vb4     slave4    0         {vdd}
vb5     slave5    0         0
vb6     slave6    0         0
vb7     slave7    0         0

* ------------------------------------------------------------------
* placed path, for the total
* ------------------------------------------------------------------
vplaced vdd_placed 0        {vdd}
xpath   dqs_in vref dqs_gate slave0 slave1 slave2 slave3 slave4 slave5 slave6 slave7
+       dqs_out vdd_placed vdd_placed 0 strobe_path
cload   dqs_out   0         100f

* ------------------------------------------------------------------
* the same leaves, each on its own rail
* ------------------------------------------------------------------
* strobe_path has one rail after rx, so the split is made here from its
* leaves, wired as placed. The split must add up to the placed total.
vrx     vdd_rx     0        {vdd}
vpulse  vdd_pulse  0        {vdd}
vcoarse vdd_coarse 0        {vdd}
vfine   vdd_fine   0        {vdd}
vcell   vdd_load   0        {vdd}
vtoggle vdd_toggle 0        {vdd}
vbuffer vdd_buffer 0        {vdd}

xrx     dqs_in vref rx_out vdd_rx 0 rx
xpulse  rx_out dqs_gate slave_in vdd_pulse 0 dcc_pulse
xcoarse slave_in slave4 slave5 slave6 slave7 coarse_out vdd_coarse 0 coarse_delay
xfine   coarse_out slave0 slave1 slave2 slave3 slave_out vdd_fine 0 fine_delay
xtoggle slave_out dqs_gate toggle_out vdd_toggle 0 dcc_toggle
xbuffer toggle_out split_out vdd_buffer 0 strobe_buffer
xload   slave_out slave7 vdd_load 0 cell_load
cin     slave_in   0        2.5f
cout    slave_out  0        1.5f
csplit  split_out  0        100f

.save i(vplaced) i(vrx) i(vpulse) i(vcoarse) i(vfine) i(vcell) i(vtoggle) i(vbuffer)
.save v(slave_in) v(slave_out) v(split_out) v(dqs_out)
.save @m.xcoarse.xmm3bpe.msky130_fd_pr__pfet_01v8[id] @m.xcoarse.xmm3dpe.msky130_fd_pr__pfet_01v8[id]
.save @m.xcoarse.xmm3bne.msky130_fd_pr__nfet_01v8[id] @m.xcoarse.xmm3dne.msky130_fd_pr__nfet_01v8[id]
.save @m.xcoarse.xmm2bpe.msky130_fd_pr__pfet_01v8[id] @m.xcoarse.xmm2dpe.msky130_fd_pr__pfet_01v8[id]
.save @m.xcoarse.xmm2bne.msky130_fd_pr__nfet_01v8[id] @m.xcoarse.xmm2dne.msky130_fd_pr__nfet_01v8[id]
.save @m.xcoarse.xmm1bpe.msky130_fd_pr__pfet_01v8[id] @m.xcoarse.xmm1dpe.msky130_fd_pr__pfet_01v8[id]
.save @m.xcoarse.xmm1bne.msky130_fd_pr__nfet_01v8[id] @m.xcoarse.xmm1dne.msky130_fd_pr__nfet_01v8[id]
.save @m.xcoarse.xmm0bpe.msky130_fd_pr__pfet_01v8[id] @m.xcoarse.xmm0dpe.msky130_fd_pr__pfet_01v8[id]
.save @m.xcoarse.xmm0bne.msky130_fd_pr__nfet_01v8[id] @m.xcoarse.xmm0dne.msky130_fd_pr__nfet_01v8[id]
.save @m.xcoarse.xmm3dpd.msky130_fd_pr__pfet_01v8[id] @m.xcoarse.xmm3dnd.msky130_fd_pr__nfet_01v8[id]
.save @m.xcoarse.xmm2dpd.msky130_fd_pr__pfet_01v8[id] @m.xcoarse.xmm2dnd.msky130_fd_pr__nfet_01v8[id]
.save @m.xcoarse.xmm1dpd.msky130_fd_pr__pfet_01v8[id] @m.xcoarse.xmm1dnd.msky130_fd_pr__nfet_01v8[id]
.save @m.xcoarse.xmm0bpd.msky130_fd_pr__pfet_01v8[id] @m.xcoarse.xmm0bnd.msky130_fd_pr__nfet_01v8[id]
.save @m.xcoarse.xmg0s1pa.msky130_fd_pr__pfet_01v8[id] @m.xcoarse.xmg0s1pb.msky130_fd_pr__pfet_01v8[id] @m.xcoarse.xmg0s1nb.msky130_fd_pr__nfet_01v8[id]
.save @m.xcoarse.xmg0s2pa.msky130_fd_pr__pfet_01v8[id] @m.xcoarse.xmg0s2pb.msky130_fd_pr__pfet_01v8[id] @m.xcoarse.xmg0s2nb.msky130_fd_pr__nfet_01v8[id]
.save v(xcoarse.g1_1) v(xcoarse.g2_1) v(xcoarse.g3_1) v(xcoarse.g1_end) v(xcoarse.g2_end) v(xcoarse.g3_end)
.save @m.xfine.xmdrvpa.msky130_fd_pr__pfet_01v8[id] @m.xfine.xmdrvpb.msky130_fd_pr__pfet_01v8[id] @m.xfine.xmdrvnb.msky130_fd_pr__nfet_01v8[id]
.save @m.xpulse.xmp8.msky130_fd_pr__pfet_01v8[id]
.save @m.xpulse.xmp15.msky130_fd_pr__pfet_01v8[id] @m.xpulse.xmp16.msky130_fd_pr__pfet_01v8[id]
.save @m.xpulse.xmp20.msky130_fd_pr__pfet_01v8[id]
.save @m.xtoggle.xmp24.msky130_fd_pr__pfet_01v8[id]
.save @m.xtoggle.xmp25.msky130_fd_pr__pfet_01v8[id]
.save @m.xtoggle.xmp14.msky130_fd_pr__pfet_01v8[id]
.save @m.xtoggle.xmp16.msky130_fd_pr__pfet_01v8[id]
.save @m.xtoggle.xmp20.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuffer.xmp1.msky130_fd_pr__pfet_01v8[id]
.save @m.xbuffer.xmp2.msky130_fd_pr__pfet_01v8[id]
.save @m.xfine.xmoutp.msky130_fd_pr__pfet_01v8[id] @m.xfine.xmoutn.msky130_fd_pr__nfet_01v8[id]

.control
tran 5p $&t_last 0 5p

* ---------------------------------------------------------------- power by block
foreach block placed rx pulse coarse fine cell toggle buffer
  meas tran current_$block avg i(v$block) from=$&t_first to=$&t_last
  let power_{$block}_uw = -1e6*current_$block*supply
  print power_{$block}_uw
end
let power_slave_uw = power_coarse_uw + power_fine_uw + power_cell_uw
let power_split_uw = power_rx_uw + power_pulse_uw + power_slave_uw + power_toggle_uw + power_buffer_uw
let split_error_pct = 100*(power_split_uw - power_placed_uw)/power_placed_uw
let load_cv2f_uw = 1e6*100e-15*supply*supply/per
print power_slave_uw power_split_uw split_error_pct load_cv2f_uw

* ---------------------------------------------------------------- slave delay
let half = supply/2
meas tran slave_rise trig v(slave_in) val=$&half rise=5 targ v(slave_out) val=$&half rise=5
let slave_delay_ps = 1e12*slave_rise
print slave_delay_ps

* ---------------------------------------------------------------- toggle and buffer
* Each output edge is timed from the slave pulse that made it.
meas tran out_up when v(split_out)=$&half rise=1 td=$&t_first
meas tran out_down when v(split_out)=$&half fall=1 td=$&out_up
let early = out_up - 0.6*per/2
meas tran pulse_up when v(slave_out)=$&half rise=1 td=$&early
let later = pulse_up + 0.5*per/2
meas tran pulse_down when v(slave_out)=$&half rise=1 td=$&later
let toggle_rise_ps = 1e12*(out_up - pulse_up)
let toggle_fall_ps = 1e12*(out_down - pulse_down)
let toggle_skew_ps = toggle_rise_ps - toggle_fall_ps
let duty_out_pct = 100*(out_down - out_up)/per
print toggle_rise_ps toggle_fall_ps toggle_skew_ps duty_out_pct

* ---------------------------------------------------------------- slave charge by stage
* Supply charge of each switching node per strobe edge, through its
* pull-up, and the short-circuit share, taken as the smaller of the
* pull-up and pull-down currents at each instant. Device drain currents
* read a few fC high where a node is kicked past a rail, so the stages
* add up to more than the leaf's own rail.
let up_tap3 = @m.xcoarse.xmm3bpe.msky130_fd_pr__pfet_01v8[id] + @m.xcoarse.xmm3dpe.msky130_fd_pr__pfet_01v8[id]
let down_tap3 = @m.xcoarse.xmm3bne.msky130_fd_pr__nfet_01v8[id] + @m.xcoarse.xmm3dne.msky130_fd_pr__nfet_01v8[id]
let up_tap2 = @m.xcoarse.xmm2bpe.msky130_fd_pr__pfet_01v8[id] + @m.xcoarse.xmm2dpe.msky130_fd_pr__pfet_01v8[id]
let down_tap2 = @m.xcoarse.xmm2bne.msky130_fd_pr__nfet_01v8[id] + @m.xcoarse.xmm2dne.msky130_fd_pr__nfet_01v8[id]
let up_tap1 = @m.xcoarse.xmm1bpe.msky130_fd_pr__pfet_01v8[id] + @m.xcoarse.xmm1dpe.msky130_fd_pr__pfet_01v8[id]
let down_tap1 = @m.xcoarse.xmm1bne.msky130_fd_pr__nfet_01v8[id] + @m.xcoarse.xmm1dne.msky130_fd_pr__nfet_01v8[id]
let up_coarse_out = @m.xcoarse.xmm0bpe.msky130_fd_pr__pfet_01v8[id] + @m.xcoarse.xmm0dpe.msky130_fd_pr__pfet_01v8[id]
let down_coarse_out = @m.xcoarse.xmm0bne.msky130_fd_pr__nfet_01v8[id] + @m.xcoarse.xmm0dne.msky130_fd_pr__nfet_01v8[id]
let up_g0_1 = @m.xcoarse.xmg0s1pa.msky130_fd_pr__pfet_01v8[id] + @m.xcoarse.xmg0s1pb.msky130_fd_pr__pfet_01v8[id]
let down_g0_1 = @m.xcoarse.xmg0s1nb.msky130_fd_pr__nfet_01v8[id]
let up_g0_end = @m.xcoarse.xmg0s2pa.msky130_fd_pr__pfet_01v8[id] + @m.xcoarse.xmg0s2pb.msky130_fd_pr__pfet_01v8[id]
let down_g0_end = @m.xcoarse.xmg0s2nb.msky130_fd_pr__nfet_01v8[id]
let up_fine_node = @m.xfine.xmdrvpa.msky130_fd_pr__pfet_01v8[id] + @m.xfine.xmdrvpb.msky130_fd_pr__pfet_01v8[id]
let down_fine_node = @m.xfine.xmdrvnb.msky130_fd_pr__nfet_01v8[id]
let up_fine_out = @m.xfine.xmoutp.msky130_fd_pr__pfet_01v8[id]
let down_fine_out = @m.xfine.xmoutn.msky130_fd_pr__nfet_01v8[id]

let stage_total = 0
foreach stage tap3 tap2 tap1 g0_1 g0_end coarse_out fine_node fine_out
  let up = up_{$stage}
  let down = down_{$stage}
  let overlap = (up + down - abs(up - down))/2
  meas tran charge integ up from=$&t_first to=$&t_last
  meas tran short integ overlap from=$&t_first to=$&t_last
  let q_{$stage}_fc  = 1e15*charge/edges
  let sc_{$stage}_fc = 1e15*short/edges
  let stage_total = stage_total + q_{$stage}_fc
  print q_{$stage}_fc sc_{$stage}_fc
end

* ---------------------------------------------------------------- strobe cells by node
* Supply charge through the pull-up of each node per strobe period
let up_pulse_in_b = @m.xpulse.xmp8.msky130_fd_pr__pfet_01v8[id]
let up_pulse_n = @m.xpulse.xmp15.msky130_fd_pr__pfet_01v8[id] + @m.xpulse.xmp16.msky130_fd_pr__pfet_01v8[id]
let up_pulse_out = @m.xpulse.xmp20.msky130_fd_pr__pfet_01v8[id]
let up_toggle_in_b = @m.xtoggle.xmp24.msky130_fd_pr__pfet_01v8[id]
let up_toggle_clock = @m.xtoggle.xmp25.msky130_fd_pr__pfet_01v8[id]
let up_toggle_clock_b = @m.xtoggle.xmp14.msky130_fd_pr__pfet_01v8[id]
let up_toggle_m_b = @m.xtoggle.xmp16.msky130_fd_pr__pfet_01v8[id]
let up_toggle_out = @m.xtoggle.xmp20.msky130_fd_pr__pfet_01v8[id]
let up_buffer_mid = @m.xbuffer.xmp1.msky130_fd_pr__pfet_01v8[id]
let up_buffer_out = @m.xbuffer.xmp2.msky130_fd_pr__pfet_01v8[id]
foreach node pulse_in_b pulse_n pulse_out toggle_in_b toggle_clock toggle_clock_b toggle_m_b toggle_out buffer_mid buffer_out
  meas tran charge integ up_{$node} from=$&t_first to=$&t_last
  let q_{$node}_fc = 1e15*charge*2/edges
  print q_{$node}_fc
end

* ---------------------------------------------------------------- bypassed groups
* Swing of the first and last stage of each group whose code bit is low
foreach node g1_1 g1_end g2_1 g2_end g3_1 g3_end
  meas tran high max v(xcoarse.$node) from=$&t_first to=$&t_last
  meas tran low min v(xcoarse.$node) from=$&t_first to=$&t_last
  let swing_{$node}_mv = 1e3*(high - low)
  print swing_{$node}_mv
end

* ---------------------------------------------------------------- disabled mux branches
* Stack nodes of a disabled branch are charged from the tap through the
* data device. Half the charge moved in both directions is counted.
let stack = @m.xcoarse.xmm3dpd.msky130_fd_pr__pfet_01v8[id]
let stack = abs(stack) + abs(@m.xcoarse.xmm3dnd.msky130_fd_pr__nfet_01v8[id])
let stack = stack + abs(@m.xcoarse.xmm2dpd.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcoarse.xmm2dnd.msky130_fd_pr__nfet_01v8[id])
let stack = stack + abs(@m.xcoarse.xmm1dpd.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcoarse.xmm1dnd.msky130_fd_pr__nfet_01v8[id])
let stack = stack + abs(@m.xcoarse.xmm0bpd.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcoarse.xmm0bnd.msky130_fd_pr__nfet_01v8[id])
meas tran stack_moved integ stack from=$&t_first to=$&t_last
let q_stack_fc = 0.5e15*stack_moved/edges

let q_slave_fc = 1e-6*power_slave_uw*per/supply*1e15/2
let q_coarse_fc = 1e-6*power_coarse_uw*per/supply*1e15/2
let q_fine_fc = 1e-6*power_fine_uw*per/supply*1e15/2
let q_cell_fc = 1e-6*power_cell_uw*per/supply*1e15/2
print stage_total q_stack_fc q_slave_fc q_coarse_fc q_fine_fc q_cell_fc
.endc

.end
