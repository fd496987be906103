* ==============================================================================================
* digital_load.sp: bench load, the decimator's input pins and wires
* ==============================================================================================
* no register: the bench checks BS over its setup and hold window
.subckt digital_load VDDD VSS BS CLK SCO
CPBS BS  VSS 2.5f               $ a register's D: sg13g2_dfrbp_1, 2.50 fF typical
CPCK CLK VSS 2.5f               $ the clock tree's root (CLK pin 2.28 fF)
CPSC SCO VSS 2.5f               $ the edge counter's first register
XWBS BS  VSS cparasitic c=10f   $ wire: about 100 um to the decimator
XWCK CLK VSS cparasitic c=10f
XWSC SCO VSS cparasitic c=10f
.ends digital_load
