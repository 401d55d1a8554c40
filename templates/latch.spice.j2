* transmission-gate latch of a dac8 channel, transparent while CLK is high
.subckt latch D CLK CLKB Q QB VDDD VSS
XMin_n D CLK X VSS sg13_lv_nmos w={{ latch.wn_um | um }} l={{ latch.l_um | um }} ng=1
XMin_p D CLKB X VDDD sg13_lv_pmos w={{ latch.wp_um | um }} l={{ latch.l_um | um }} ng=1
XMfwd_n QB X VSS VSS sg13_lv_nmos w={{ latch.wn_um | um }} l={{ latch.l_um | um }} ng=1
XMfwd_p QB X VDDD VDDD sg13_lv_pmos w={{ latch.wp_um | um }} l={{ latch.l_um | um }} ng=1
XMout_n Q QB VSS VSS sg13_lv_nmos w={{ latch.wn_um | um }} l={{ latch.l_um | um }} ng=1
XMout_p Q QB VDDD VDDD sg13_lv_pmos w={{ latch.wp_um | um }} l={{ latch.l_um | um }} ng=1
XMfb_n Q CLKB X VSS sg13_lv_nmos w={{ latch.wn_um | um }} l={{ latch.l_um | um }} ng=1
XMfb_p Q CLK X VDDD sg13_lv_pmos w={{ latch.wp_um | um }} l={{ latch.l_um | um }} ng=1
.ends latch
