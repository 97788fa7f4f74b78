* if loads, 2 pF in parallel with 10 kohm a side
cload_p if_p 0 2p
rload_p if_p 0 10k
cload_n if_n 0 2p
rload_n if_n 0 10k
