** a hand-written stand-in for the bias block's xschem netlist
.subckt fe_bias VDD VSS PREAMP_FIRST PREAMP_SECOND VCM_BUFFER FILTER SAMPLER_SOURCE SAMPLER_SINK
XMcore_sources_a BRANCH_A VG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ sa=0 sb=0 sd=0 mult=8 m=8
XRcore_resistor_segment1 EMITTER_EIGHT CORE_TAP VSS sky130_fd_pr__res_high_po_1p41 L=46 mult=1 m=1
.ends
.end
