* wrc_channel: one wradcount pixel channel, sensor input to DOUT
.include wrc_bias.spice
.include wrc_amplifier.spice
.include wrc_reset.spice
.include wrc_coupling.spice
.include wrc_discriminator.spice

.subckt wrc_channel IN IBIAS RANGE EN SETTLE DOUT AOUT VDD VSS
XBIAS IBIAS RANGE EN VB_AMP VCASP VCASN VREF_A VB_DISC VB_THR VB_CPL VREF_D ISRC ITAIL VDD VSS wrc_bias
XAMP  IN AOUT VB_AMP VCASP VCASN RANGE VDD VSS wrc_amplifier
XRST  IN AOUT VREF_A ISRC ITAIL VDD VSS wrc_reset
XCPL  AOUT DIN VREF_D VB_CPL SETTLE VDD VSS wrc_coupling
XDISC DIN VREF_D VB_DISC VB_THR EN DOUT VDD VSS wrc_discriminator
.ends
