set_timing_derate -cell_delay -early -clock 0.9500
set_timing_derate -cell_delay -early -data 0.9700
set_timing_derate -net_delay -early -clock 0.9300
set_timing_derate -net_delay -early -data 0.9700
set_timing_derate -cell_delay -late -clock 1.0200
set_timing_derate -cell_delay -late -data 1.0700
set_timing_derate -net_delay -late -clock 1.0200
set_timing_derate -net_delay -late -data 1.0500
set_timing_derate -cell_delay -late 1.0100 [get_cells {u_search.cycles[0]$_DFF_PN0_}]
