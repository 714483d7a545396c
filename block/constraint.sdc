# PRBS17 constraints

create_clock -name CLK -period 10 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

# Budget the ports at a fifth of the period
set data_inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_input_delay 2 -clock CLK $data_inputs
set_output_delay 2 -clock CLK [all_outputs]

# Drive and load the ports as the library's own cells would
set_driving_cell -lib_cell uf_buf_1 -pin Y $data_inputs
set_load 0.005 [all_outputs]
