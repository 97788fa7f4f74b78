* if loads, 2 pF in parallel with 10 kohm a pin
cload_i_p if_i_p 0 2p
rload_i_p if_i_p 0 10k
cload_i_n if_i_n 0 2p
rload_i_n if_i_n 0 10k
cload_q_p if_q_p 0 2p
rload_q_p if_q_p 0 10k
cload_q_n if_q_n 0 2p
rload_q_n if_q_n 0 10k
