Dewpa resistance at S from device parameters, schematic only
.include dut.spice
.include supplies.spice
.include static_code.spice
.param code=0 vdc=0
vd vd 0 dc {vdc}

.control
set num_threads=1

foreach half p n
  let rs_node_{$half} = vector(2)
end

* Both crests of the -5 dB THD point (0.2 V differential input). The resistance is that
* of the cascoded branches into S, from their small-signal parameters: the I2 sink with
* its steering copy, and M3 under M3c. The device names hold on the schematic alone.
foreach side 0 1
  alterparam vdc = {0.2 - 0.4*$side}
  reset
  op
  foreach half p n
    let g_bottom = @m.xdut.xcore.xm2{$half}.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xcore.xmst{$half}.msky130_fd_pr__nfet_01v8_lvt[gds]
    let g_cascode = @m.xdut.xcore.xm2c{$half}.msky130_fd_pr__nfet_01v8_lvt[gds]
    let gm_cascode = @m.xdut.xcore.xm2c{$half}.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.xm2c{$half}.msky130_fd_pr__nfet_01v8_lvt[gmbs]
    let r_sink = (1 + gm_cascode/g_cascode)/g_bottom + 1/g_cascode
    let g_top = @m.xdut.xcore.xm3{$half}.msky130_fd_pr__pfet_01v8_lvt[gds]
    let g_top_cascode = @m.xdut.xcore.xm3c{$half}.msky130_fd_pr__pfet_01v8_lvt[gds]
    let gm_top_cascode = @m.xdut.xcore.xm3c{$half}.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xcore.xm3c{$half}.msky130_fd_pr__pfet_01v8_lvt[gmbs]
    let r_top = (1 + gm_top_cascode/g_top_cascode)/g_top + 1/g_top_cascode
    let const.rs_node_{$half}[$side] = 1/(1/r_sink + 1/r_top)
  end
end

setplot const
let rs_node_mohm = min(vecmin(rs_node_p), vecmin(rs_node_n))/1e6
print rs_node_mohm
.endc
.end
