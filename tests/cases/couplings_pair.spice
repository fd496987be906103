* couplings_pair: a small extracted ring pair, known wiring sums and couplings
* Written for tests/test_couplings.py in the form of the project's extracted osc_pair: Magic's
* ext2spice capacitors (unit suffixes f and a, one plain farads, one continued, one with a
* $ comment) beside devices and MIM cells, which are not wiring.
*   node sums (fF): SENS 4.25, LOAD 4.75; N2 2.90, 2.40; N3 2.45, 1.00; N4 none, 0.80;
*   SCO_OUT 0.60, CLK 0.70; IREF_S 1.25, IREF_D 0.05; xd_crb 2.10 (1.50 to LOAD); CODE 0.10
*   ring to ring (fF): xs_xr_n3-CLK 0.70, SENS-LOAD 0.25, xs_xr_n2-xd_xr_n2 0.15,
*   IREF_S-IREF_D 0.05; sum 1.15 over 4 pairs
.subckt osc_pair VDDA VSS IREF_S IREF_D SENS CODE SCO_OUT CLK
X0 CLK xd_xr_b2 VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X1 LOAD xd_crb cap_cmim l=8.6u w=8.6u
C0 SENS VSS 4.0f
C1 LOAD VSS 3.0f $ **FLOATING
C2 LOAD xd_crb 1.5f
C3 xd_crb VSS 0.5f
C4 xs_xr_n2 VSS 2.0f
C5 xd_xr_n2 VSS 2.25f
C6 xs_xr_n2 xd_xr_n2 0.15f
C7 SENS LOAD 0.25f
C8 IREF_S IREF_D 0.05f
C9 xs_xr_n3 VSS 1.0f
C10 xd_xr_n3 VSS 1.0f
C11 xs_xr_n3 CLK 0.5f
C12 xs_xr_n2 xs_xr_n3 0.75f
C13 xd_xr_n4 VSS 0.8f
C14 CODE xd_crb 0.1f
C15 SCO_OUT VSS
+ 0.6f
C16 xs_xr_n3 CLK 200a
C17 IREF_S VSS 1.2e-15
.ends
