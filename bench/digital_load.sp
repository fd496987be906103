* Digital load of the converter's 1.2 V outputs (bench, not part of the IP): each output drives
* one input pin of the sinc2 decimator's first cell on VDDD and its wire.
*   pin: 2.5 fF, the D and CLK pin capacitance of the kit's sg13g2_dfrbp_1 (its typical Liberty,
*        sg13g2_stdcell_typ_1p20V_25C: D 2.50 fF, CLK 2.28 fF); BS feeds an integrator's input
*        register, CLK the decimator's clock-tree root, SCO the edge counter's first register
*   wire: 10 fF, about 100 um from the shifters to the decimator
* The handoff figure samples BS at the rising edges of CLK and checks it over the register's
* setup and hold window (the bench's measurement), so no register is simulated here.
* Ports: VDDD VSS BS CLK SCO.
.subckt digital_load VDDD VSS BS CLK SCO
CPBS BS  VSS 2.5f
CPCK CLK VSS 2.5f
CPSC SCO VSS 2.5f
XWBS BS  VSS cparasitic c=10f
XWCK CLK VSS cparasitic c=10f
XWSC SCO VSS cparasitic c=10f
.ends digital_load
