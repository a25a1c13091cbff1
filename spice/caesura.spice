* Caesura-Shunt channel with its control logic

.subckt caesura inp inn outp outn vcmi vcmo clk rst_n en range_req fast_req smp valid range_tag
+ vdd vddd vss

* control logic, Icarus under d_cosim
* The vvp image is built by make from rtl/cs_ctrl.sv and rtl/cs_ctrl_cosim.sv. Icarus runs
* only once in an ngspice process, so a deck with this cell must hold a single transient.
* ngspice lowers trtol to 1 when any XSPICE device is present, and the decks set xtrtol=7 to
* keep the step control of the other channel benches.
actrlin [clk rst_n en range_req fast_req] [clk_l rst_n_l en_l range_req_l fast_req_l] ctrl_in
actrl [clk_l rst_n_l en_l range_req_l fast_req_l] [pd_l range_x8_l speed_fast_l valid_l range_tag_l] ctrl_logic
actrlout [pd_l range_x8_l speed_fast_l valid_l range_tag_l] [pd_q range_x8_q speed_fast_q valid_q range_tag_q] ctrl_out
.model ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cs_ctrl.vvp"]
.model ctrl_out dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n

* output stages of the logic cells, 200 ohm into each pin
rpd pd_q pd 200
rrange range_x8_q range_x8 200
rspeed speed_fast_q speed_fast 200
rvalid valid_q valid 200
rtag range_tag_q range_tag 200

* channel
xchannel inp inn outp outn vcmi vcmo clk pd range_x8 speed_fast smp vdd vddd vss channel

.ends
