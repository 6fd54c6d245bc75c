* two mirrored halves and a centre device, for MirrorPlan's twin search
.subckt halves VDD VSS INP INN
XMa outp INP tail VDD sg13_lv_pmos w=4u l=1u ng=2
XMb outn INN tail VDD sg13_lv_pmos w=4u l=1u ng=2
XMc outn outp VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMd outp outn VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMtail tail VSS VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XMlop outp VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMlon outn VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
.ends halves
