* Channel-select stage candidates: a second OTA in a Rauch network, with its bias and standing current
.subckt stage VDDA VDDB VDDD VSS IBIAS INP INN OAP OAN OUTP OUTN SUMP SUMN PINP PINN
+ rs=200k ks=1 kg=1 q=1 f0=250k quarter=0

* Bias lines come from a second bias cell on VDDB, in place of the stage's own copy of VBN, so that
* its current is read apart. A deck joins OAP to OUTP and PINP to SUMP, or puts a probe or a source
* between them.
XBIAS VDDB VSS IBIAS VBN VBP VOCM VSS bias

XNET INP INN SUMP SUMN OUTP OUTN VSS rauch_network rs={rs} ks={ks} kg={kg} q={q} f0={f0}

* OTA and the n-wells of its bulk-driven devices
.if (quarter == 1)
XOTA VDDA VSS PINP PINN OAP OAN OUTP OUTN SENC VBN VBP VOCM XP XN ota_quarter
* wells estimated from the ota cell's drawn ones, with the same margin round a quarter of the device
XDW1A PINP VSS ddnwpsub w=27.9u l=23.8u
XDW1B PINP VSS ddnwpsub w=27.9u l=23.8u
XDW2A PINN VSS ddnwpsub w=27.9u l=23.8u
XDW2B PINN VSS ddnwpsub w=27.9u l=23.8u
XDW3 SENC VSS ddnwpsub w=7.56u l=8.64u
XDW4 VOCM VSS ddnwpsub w=7.56u l=8.64u
.elseif (quarter == 2)
XOTA VDDA VSS PINP PINN OAP OAN OUTP OUTN SENC VBN VBP VOCM XP XN ota_quarter_cm
XDW1A PINP VSS ddnwpsub w=27.9u l=23.8u
XDW1B PINP VSS ddnwpsub w=27.9u l=23.8u
XDW2A PINN VSS ddnwpsub w=27.9u l=23.8u
XDW2B PINN VSS ddnwpsub w=27.9u l=23.8u
XDW3 SENC VSS ddnwpsub w=18.6u l=19.6u
XDW4 VOCM VSS ddnwpsub w=18.6u l=19.6u
.else
XOTA VDDA VSS PINP PINN OAP OAN OUTP OUTN SENC VBN VBP VOCM XP XN ota
XDW1A PINP VSS ddnwpsub w=44.7u l=40.52u
XDW1B PINP VSS ddnwpsub w=44.7u l=40.52u
XDW2A PINN VSS ddnwpsub w=44.7u l=40.52u
XDW2B PINN VSS ddnwpsub w=44.7u l=40.52u
XDW3 SENC VSS ddnwpsub w=7.56u l=8.64u
XDW4 VOCM VSS ddnwpsub w=7.56u l=8.64u
.endif

* standing current into XP and XN, a trim_dac held at 1000000 with the half element on XN
XDAC VDDA VSS VBP XP XN VDDD VSS VSS VSS VSS VSS VSS VSS VDDD VDDD VDDD VDDD VDDD VDDD VSS VDDD trim_dac
.ends stage
