rtl/regs.sv
rtl/ref_watch.sv
rtl/seq.sv
rtl/band_search.sv
rtl/lock_det.sv
rtl/stim.sv
rtl/sdfd_dec.sv
rtl/cic2.sv
rtl/bpf.sv
rtl/env.sv
rtl/divider.sv
rtl/band_tables.sv
rtl/bw_meas.sv
rtl/bw_trim.sv
rtl/pll_logic.sv
