* trimreg_cosim.sp  fennel_trimreg in Icarus driving the fennel_ref model
* Runs in the folder that logic_bench.tcl prepares: fennel_trimreg.vvp,
* fennel_ref.osdi, trimreg_stimulus.txt and trimreg_sequence.sp.

.include trimreg_sequence.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VSUP   vdd_s   0     PWL(0 0 10u {vdd})
RSUP   vdd_s   VDD   1
VSUPD  vddd_s  0     PWL(0 0 10u {vddd})
RSUPD  vddd_s  VDDD  10

* ----------------------------------------------------------------------------
* Tester
* ----------------------------------------------------------------------------
* 10 MHz clock at VDDD levels with 1 ns edges, rising at every 100 ns
VCLK   clk_s   0      PULSE(0 {vddd} 0 1n 1n 49n 100n)
RCLK   clk_s   clk_a  50
ACLK   [clk_a] [clk]  clock_receiver
.model clock_receiver adc_bridge(in_low={vddd/2} in_high={vddd/2})

ASTIM  [rst_n ld trim4 trim3 trim2 trim1 trim0]  tester
.model tester d_source(input_file="trimreg_stimulus.txt")

* ----------------------------------------------------------------------------
* Trim register
* ----------------------------------------------------------------------------
* Icarus takes the ports in declaration order and each vector MSB first.
AREG   [clk rst_n ld trim4 trim3 trim2 trim1 trim0]  [code4 code3 code2 code1 code0]  trimreg
.model trimreg d_cosim simulation="ivlng" sim_args=["fennel_trimreg.vvp"]

* Output drivers at VDDD levels, through the 10 kOhm of the other benches
ADRV   [code0 code1 code2 code3 code4]  [code0_d code1_d code2_d code3_d code4_d]  driver
.model driver dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)
RCODE0 code0_d CODE0  10k
RCODE1 code1_d CODE1  10k
RCODE2 code2_d CODE2  10k
RCODE3 code3_d CODE3  10k
RCODE4 code4_d CODE4  10k

* ----------------------------------------------------------------------------
* Macro model and load
* ----------------------------------------------------------------------------
NREF   VDD 0 VDDD VREF CODE0 CODE1 CODE2 CODE3 CODE4  fennel_ref_model
.model fennel_ref_model fennel_ref
CLOAD  VREF  0  10p

.control
pre_osdi fennel_ref.osdi
set num_threads=1
tran 50n $&tstop
.endc
.end
