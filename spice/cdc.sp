* cdc: top of the BBPLL capacitance-to-digital converter (IHP SG13G2, sg13_lv, VDDA 0.8-1.0 V).
*
* bias -> IREF_S, IREF_D -> osc_pair (SCO ring with the sensor pad on stage 1, DCO ring with
* Cb + CODE-switched Cr on stage 1) -> pd samples SCO_A on the rising edge of the DCO clock
* CLK_A; its Q is CODE, which steers Cr and is the bitstream.  Three level shifters hand CODE
* (BS), the inverted DCO clock (CLK: it rises half a DCO period after CODE moves) and SCO_A
* (SCO, the range flag's edge count) to the chip's 1.2 V logic supply VDDD.  One ground VSS.
*
* The children (bias, osc_pair, pd, lshift) are cells of their own files; a bench includes
* them (or signoff's cell netlist) before this file, which therefore includes none.
*
* cdc_core is the whole circuit with each block's VDDA pin apart, so that a bench can put an
* ammeter in each block's supply (power per block, DR-1), and with the loop open between the
* phase detector's output Q and the DCO's input CODE, so that the open-loop benches drive CODE
* with the very loads and wiring of the closed loop.  cdc joins the supplies into one VDDA and
* closes the loop (Q = CODE).

.subckt cdc_core VDDA_B VDDA_O VDDA_P VDDA_L VDDD VSS SENS BS CLK SCO Q CODE
XBIAS VDDA_B VSS IREF_S IREF_D bias
XOSC  VDDA_O VSS IREF_S IREF_D SENS CODE SCO_A CLK_A osc_pair
XPD   VDDA_P VSS SCO_A CLK_A Q QB pd
XLBS  VDDA_L VDDD VSS Q     BS  lshift
XLCK  VDDA_L VDDD VSS CLK_A CLK lshift inv=1
XLSC  VDDA_L VDDD VSS SCO_A SCO lshift
* Estimated wire loads of the long nets between blocks (about 0.1 fF/um of Metal2 with fringe):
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
