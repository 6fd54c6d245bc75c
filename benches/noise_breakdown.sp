Giebra noise breakdown: each noise source's share of the input-referred total, 1 Hz to 250 kHz

.include common/cells.inc
.param vdd=0.8 vddd=1.2
.options sparse

.include common/supplies.inc
.include common/midscale.inc
VIP sp 0 dc 0.4 ac 1
VIN sn 0 dc 0.4
XDUT vdda vddd 0 inp inn outp outn outsp outsn ibias strobe trim6 trim5 trim4 trim3 trim2 trim1 trim0 half rst_n cmp
+ csen csen giebra_analog

.control
op
* operating points of the ranked devices; needs --schematic
print @n.xdut.xcore.xota.xm1a.nsg13_lv_pmos[ids] @n.xdut.xcore.xota.xm1a.nsg13_lv_pmos[gm] @n.xdut.xcore.xota.xm1a.nsg13_lv_pmos[gmb] @n.xdut.xcore.xota.xm1a.nsg13_lv_pmos[gds] @n.xdut.xcore.xota.xm1a.nsg13_lv_pmos[vth]
print @n.xdut.xcore.xota.xm3.nsg13_lv_nmos[ids] @n.xdut.xcore.xota.xm3.nsg13_lv_nmos[gm] @n.xdut.xcore.xota.xm3.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xota.xm3c.nsg13_lv_nmos[ids] @n.xdut.xcore.xota.xm3c.nsg13_lv_nmos[gm] @n.xdut.xcore.xota.xm3c.nsg13_lv_nmos[gds]
print @n.xdut.xcore.xota.xm9.nsg13_lv_nmos[ids] @n.xdut.xcore.xota.xm9.nsg13_lv_nmos[gm] @n.xdut.xcore.xota.xm5.nsg13_lv_nmos[ids] @n.xdut.xcore.xota.xm5.nsg13_lv_nmos[gm]
print @n.xdut.xcore.xota.xm5.nsg13_lv_nmos[gds] @n.xdut.xcore.xota.xm7.nsg13_lv_pmos[gds] @n.xdut.xcore.xota.xm7.nsg13_lv_pmos[gm] @n.xdut.xcore.xota.xm9.nsg13_lv_nmos[gds] @n.xdut.xcore.xota.xm1a.nsg13_lv_pmos[vds]
print v(xdut.xcore.xota.tail) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.sump) v(vdda) v(xdut.xcore.senc) v(xdut.xcore.vocm) v(outp) v(outn)
print @n.xdut.xcore.xota.xme1.nsg13_lv_pmos[ids] @n.xdut.xcore.xota.xme2.nsg13_lv_pmos[ids] @n.xdut.xcore.xota.xmt.nsg13_lv_pmos[ids] @n.xdut.xcore.xota.xm7.nsg13_lv_pmos[ids]
noise v(outp, outn) vip dec 20 0.9952679264 250.01k 1
print all
* the white floor alone, from the top of the band where flicker is small
noise v(outp, outn) vip lin 16 100k 250k 1
echo "white band"
print all
.endc
.end
