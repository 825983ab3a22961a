missing_library: a d_cosim instance whose library is not there
vready ready 0 1.8
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
aready [ready] [d_ready] to_logic
.model program d_cosim simulation="./no_such_program.so" delay=10p
aprogram [d_ready] [d_out] program
.model to_level dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.1n t_fall=0.1n
aout [d_out] [out] to_level
rout out 0 1k

.control
set num_threads=1
tran 1n 10n
.endc
.end
