* ==============================================================================================
* cdc.sp: the converter's top cell and its split core
* ==============================================================================================
* include the blocks (or signoff's cell netlist) before this file

* core: a VDDA pin per block (power per block, DR-1), Q apart from CODE
.subckt cdc_core VDDA_B VDDA_O VDDA_P VDDA_L VDDD VSS SENS BS CLK SCO Q CODE
XBIAS VDDA_B VSS IREF_S IREF_D bias
XOSC  VDDA_O VSS IREF_S IREF_D SENS CODE SCO_A CLK_A osc_pair
XPD   VDDA_P VSS SCO_A CLK_A Q QB pd
XLBS  VDDA_L VDDD VSS Q     BS  lshift
XLCK  VDDA_L VDDD VSS CLK_A CLK lshift inv=1   $ inverted: CLK rises half a period after BS
XLSC  VDDA_L VDDD VSS SCO_A SCO lshift         $ SCO: the range flag's edges
* wire estimates between blocks: about 0.1 fF/um of Metal2 with fringe
XWS  SENS   VSS cparasitic c=20f    $ pad to the drawn ring pair's SENS pin, about 150 um
XWIS IREF_S VSS cparasitic c=10f    $ bias to the SCO's legs, about 100 um
XWID IREF_D VSS cparasitic c=10f    $ bias to the DCO's legs, about 100 um
XWQ  Q      VSS cparasitic c=10f    $ pd to the BS shifter and towards the DCO, about 100 um
XWCD CODE   VSS cparasitic c=10f    $ on to the Cr switch buffer, about 100 um
XWSA SCO_A  VSS cparasitic c=15f    $ SCO buffer to pd D and its shifter, about 150 um
XWCA CLK_A  VSS cparasitic c=15f    $ DCO buffer to pd CK and its shifter, about 150 um
.ends cdc_core

.subckt cdc VDDA VDDD VSS SENS BS CLK SCO
XCORE VDDA VDDA VDDA VDDA VDDD VSS SENS BS CLK SCO CODE CODE cdc_core
.ends cdc
