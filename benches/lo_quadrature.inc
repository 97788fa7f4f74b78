* lo at 2.41 GHz, 300 mV a pin through 50 ohms, q a quarter period behind i
* The q pair starts a quarter period late rather than at a phase of -90 degrees, so that neither pair
* steps onto its coupling capacitors when the lo starts.
.param lo_delay=0
.param lo_quarter={0.25/2.41e9}
vlo_i_p lo_src_i_p 0 dc 0 sin(0 {lo_emf} 2.41g {lo_delay} 0 0)
vlo_i_n lo_src_i_n 0 dc 0 sin(0 {lo_emf} 2.41g {lo_delay} 0 180)
vlo_q_p lo_src_q_p 0 dc 0 sin(0 {lo_emf} 2.41g {lo_delay + lo_quarter} 0 0)
vlo_q_n lo_src_q_n 0 dc 0 sin(0 {lo_emf} 2.41g {lo_delay + lo_quarter} 0 180)
rlo_i_p lo_src_i_p lo_i_p 50
rlo_i_n lo_src_i_n lo_i_n 50
rlo_q_p lo_src_q_p lo_q_p 50
rlo_q_n lo_src_q_n lo_q_n 50
