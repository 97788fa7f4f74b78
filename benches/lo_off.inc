* lo pins off, each on its 50 ohm source
rlo_i_p lo_i_p 0 50
rlo_i_n lo_i_n 0 50
rlo_q_p lo_q_p 0 50
rlo_q_n lo_q_n 0 50
