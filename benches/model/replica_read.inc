* ============================================================================
* replica_read.inc    replica path and timing reading at trim_code
* ============================================================================
* Included after trim_sources.inc. PCB and RWLX step as in a read, and RWLEN
* comes from the control's NOR gate, as in the macro. Driven from an ideal
* source, the unloaded NOR output fell fast and pulled DONE down through the
* gate's own coupling, which made DONEB to SAE about 8 ps longer than in the
* macro at sf_n40C_1v50.

vdd   vdd  0 {vdd}
vpcb  pcb  0 pwl(0 0 0.5n 0 0.55n {vdd})
vrwlx rwlx 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

xrwlen done rwlx 0 0 vdd vdd rwlen sky130_fd_sc_hd__nor2_4
xrep   rwlen trim0 trim1 trim2 trim3 pcb rbl vdd 0 replica_path
xrt    rbl rwlen vdd sae doneb done wlrdb vdd 0 replica_timing
