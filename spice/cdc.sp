* cdc: top of the BBPLL capacitance-to-digital converter; cdc_core: the same with its parts apart.
* Ports of cdc: VDDA VDDD VSS SENS BS CLK SCO.  cdc_core gives each block its own VDDA pin (power
* per block, DR-1) and leaves the phase detector's Q apart from the DCO's CODE (open-loop benches).
* bias -> osc_pair (SCO with the sensor on stage 1; DCO with Cb and CODE-switched Cr) -> pd samples
* SCO_A on CLK_A's rising edge; Q is CODE and the bitstream.  Three level shifters hand CODE (BS),
* the inverted DCO clock (CLK: rises half a period after BS moves) and SCO_A (SCO, the range flag's
* edge count) to VDDD.  A bench includes the children (or signoff's cell netlist) before this file.

.subckt cdc_core VDDA_B VDDA_O VDDA_P VDDA_L VDDD VSS SENS BS CLK SCO Q CODE
XBIAS VDDA_B VSS IREF_S IREF_D bias
XOSC  VDDA_O VSS IREF_S IREF_D SENS CODE SCO_A CLK_A osc_pair
XPD   VDDA_P VSS SCO_A CLK_A Q QB pd
XLBS  VDDA_L VDDD VSS Q     BS  lshift
XLCK  VDDA_L VDDD VSS CLK_A CLK lshift inv=1
XLSC  VDDA_L VDDD VSS SCO_A SCO lshift
* Estimated wire loads of the long nets between blocks (about 0.1 fF/um of Metal2 with fringe):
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
