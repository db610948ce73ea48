* pfd, behavioural stand-in for bring-up
* PFD from XSPICE flip-flops; start flop clocked by fb releases up
.subckt pfd ref fb fb_early enable up upb dn dnb vdd vss
Aadc [ref fb enable] [dref dfb den] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
Aone one_d dac_hi
.model dac_hi d_pullup(load=0)
Astart den dfb NULL NULL started nstarted dff
Aupres [rst nstarted] rst_up or
Aup one_d dref NULL rst_up q_up nq_up dff
Adn one_d dfb NULL rst q_dn nq_dn dff
Aand [q_up q_dn] both and
Arst both rst_late dly
Anen den nden inv
Aor [rst_late nden] rst or
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model and d_and(rise_delay=10p fall_delay=10p)
.model or d_or(rise_delay=5p fall_delay=5p)
.model inv d_inverter(rise_delay=5p fall_delay=5p)
.model dly d_buffer(rise_delay=60p fall_delay=5p)
Adac [q_up nq_up q_dn nq_dn] [up upb dn dnb] dac
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends pfd
