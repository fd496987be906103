* extracted pair, one of Magic's element orders
.subckt pair VDDA VSS A B
X0 A B VSS VSS sg13_lv_nmos w=1u l=2u
X1 B A VDDA VDDA sg13_lv_pmos w=1u l=1u
C0 A B 0.00001f
C1 B VDDA 1.1f
C2 A B 0
C3 A VSS 2.2f $ **FLOATING
C4 A B 0.5f
* appended: the kit's cells
XE VDDA A VSS diodevdd_2kv
.ends pair
