* Sequencer in Icarus with its bridges and output buffers, shared by the test-mode benches
.subckt test_sequencer clk rst_n start pa_en cmp_lo cmp_hi pa_on stack strobe win_lo win_hi done vdd vss
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trice_seq_cosim.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
aadc [clk rst_n start pa_en cmp_lo cmp_hi] [d_clk d_rst_n d_start d_pa_en d_cmp_lo d_cmp_hi] to_logic
aseq [d_clk d_rst_n d_start d_pa_en d_cmp_lo d_cmp_hi] [d_pa_on d_stack d_strobe d_win_lo d_win_hi d_done] sequencer
adac [d_pa_on d_stack d_strobe d_win_lo d_win_hi d_done] [pa_on_b stack_b strobe_b win_lo_b win_hi_b done_b] to_analog

* OUTPUT BUFFERS
xbuf_pa pa_on_b vss vss vdd vdd pa_on sky130_fd_sc_hd__buf_2
xbuf_stack stack_b vss vss vdd vdd stack sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_b vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xbuf_win_lo win_lo_b vss vss vdd vdd win_lo sky130_fd_sc_hd__buf_2
xbuf_win_hi win_hi_b vss vss vdd vdd win_hi sky130_fd_sc_hd__buf_2
xbuf_done done_b vss vss vdd vdd done sky130_fd_sc_hd__buf_2

* TESTER PINS
cwin_lo win_lo vss 2p
cwin_hi win_hi vss 2p
cdone done vss 2p
.ends test_sequencer
