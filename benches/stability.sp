lna stability, differential and common-mode two-ports, 0.1 to 100 GHz
.include ../circuits/frontend.spice

.param code=8

xdut rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n code0 code1 code2 code3 enable vdd 0 frontend
vsupply vdd 0 {vdd}

* four 50 ohm ports: rf_p, rf_n, lna_p, lna_n
* Ports 3 and 4 reach the lna outputs inside xdut by their flattened names, so the chain is not rewired
* here. Ideal dc blocks keep the ports off the tank bias.
vport1 rf_p 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_n 0 dc 0 ac 1 portnum 2 z0 50
vport3 port_p 0 dc 0 ac 1 portnum 3 z0 50
vport4 port_n 0 dc 0 ac 1 portnum 4 z0 50
cblock_p port_p xdut.lna_p 1u
cblock_n port_n xdut.lna_n 1u

.include lo_off.inc

.include register_pins.inc

.include if_loads.inc

* the post script forms the 100 ohm differential and 25 ohm common-mode two-ports
.control
sp dec 100 0.1g 100g
set wr_singlescale
set wr_vecnames
wrdata stability.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
