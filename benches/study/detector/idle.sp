* idle: supply current of the fault detector while SE is low

.include bitline_load.spice

.param vdd=1.2
.param vpre={vdd-vpre_below_vdd}

VDD vdd 0 {vdd}
VSS vss 0 0
VPRE vpre 0 {vpre}
VSE se 0 0
VBL bl 0 {vpre}
VBLB blb 0 {vpre}

Xdut bl blb vpre se vdd vss isvalid x_bl x_blb x_dout x_doutb x_isvalid pk_fault_detector
Cisvalid isvalid 0 10f
Rx_bl x_bl 0 1g
Rx_blb x_blb 0 1g
Rx_dout x_dout 0 1g
Rx_doutb x_doutb 0 1g
Rx_isvalid x_isvalid 0 1g

.control
op
let i_vdd_na = -1e9 * i(VDD)
let i_vpre_na = -1e9 * i(VPRE)
print i_vdd_na
print i_vpre_na
.endc
.end
