* integrator capacitors only, for the parameter script's netlist reading
.subckt reslume_int1 vgp vgn outp outn tp tn bp bn
xcsp tp bp cap_cmim w=8.11u l=162.2u
xcsn tn bn cap_cmim w=8.11u l=162.2u
xcip vgp outp cap_cmim
+ w=8.11u l=324.4u
xcin vgn outn cap_cmim w=8.11u l=324.4u
.ends
.subckt reslume_int2 vgp vgn outp outn tp tn bp bn ap bbp
xcsp tp bp cap_cmim w=8.11u l=32.44u
xcap tp ap cap_cmim w=8.11u l=8.11u
xcip vgp outp cap_cmim w=8.11u l=0.12976m
.ends
