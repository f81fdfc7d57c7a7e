* Quadrature LO macro
.subckt lo_top VDD VSS EN VTUNE BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6 BAND7 BAND8 BAND9 BAND10 BAND11 BAND12 BAND13 BAND14 MODE LO_IP LO_IN LO_QP LO_QN FDIV4
xv2i VTUNE EN VBN VS VDD VSS lo_v2i
xcore VBN EN BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6 BAND7 BAND8 BAND9 BAND10 BAND11 BAND12 BAND13 BAND14 P N VS VSS VDD VSS lo_core
xbuf P N EN CK CKB VDD VSS lo_buffer
xdiv2 CK CKB I2 I2B Q2 Q2B VDD VSS lo_div2
xdiv4 I2 I2B I4 I4B Q4 Q4B VDD VSS lo_div2
* A second divide-by-4 on Q2 gives the divide-by-2 Q pair the same clock load as I2
xdivq Q2 Q2B IQ4 IQ4B QQ4 QQ4B VDD VSS lo_div2
xmux I2 I2B Q2 Q2B I4 I4B Q4 Q4B MODE LO_IP LO_IN LO_QP LO_QN FDIV4 VDD VSS lo_mux
.ends lo_top
