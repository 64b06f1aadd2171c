* idle_storage: detector supply current while SE is low

.include bitline_load.spice

.param vdd=1.2
.param vpre={vdd-vpre_below_vdd}

VDD vdd 0 {vdd}
VSS vss 0 0
VPRE vpre 0 {vpre}
VSE se 0 0
VBL bl 0 {vpre}
VBLB blb 0 {vpre}
* the amplifier idles on its own supply
VDDA vdda 0 {vdd}

Xamp bl blb se vdda vss dout doutb x_bl x_blb x_dout x_doutb pk_sense_amp
Xfd bl blb vpre se vdd vss isvalid fx_bl fx_blb fx_dout fx_doutb fx_isvalid pk_fault_detector
Cisvalid isvalid 0 10f
Rfx_bl fx_bl 0 1g
Rfx_blb fx_blb 0 1g
Rfx_dout fx_dout 0 1g
Rfx_doutb fx_doutb 0 1g
Rfx_isvalid fx_isvalid 0 1g
Rx_bl x_bl 0 1g
Rx_blb x_blb 0 1g
Rx_dout x_dout 0 1g
Rx_doutb x_doutb 0 1g

.control
op
let i_vdd_ua = -1e6 * i(VDD)
let i_vpre_ua = -1e6 * i(VPRE)
print i_vdd_ua
print i_vpre_ua
.endc
.end
