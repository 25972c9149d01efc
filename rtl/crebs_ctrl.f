crebs_sync.sv
crebs_edge_count.sv
crebs_regs.sv
crebs_sequencer.sv
crebs_search.sv
crebs_trim.sv
crebs_lock.sv
crebs_ctrl.sv
