* extracted pair with a capacitor of no value
.subckt pair VDDA VSS A B
X0 A B VSS VSS sg13_lv_nmos w=1u l=2u
C0 A B
.ends pair
