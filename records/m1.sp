* Tabrix m1: operating point and transit frequency of M1A (schematic only: probes the device)

.include tabrix_variants.spice

vdd vdd 0 {vdd}
ib vdd ibias 50u
rib vdd ibias 1meg

xdut rfp rfn outp outn ibias lg 0 vdd 0 tabrix
* control inputs: high gain (low_gain = 1 sets low gain, at vdd) and powered up
.param low_gain=0
vlg lg 0 {low_gain*vdd}
cop outp 0 150f
con outn 0 150f

rsp rfp ap 50
rsn rfn an 50
cbp ap 0 100n
cbn an 0 100n

.control
op
let id = @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[gm]
let gds = @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[gds]
let cgg = @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[cgg]
let vth = @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[vth]
let vds = @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let id_ma = 1000 * id
let gm_ms = 1000 * gm
let gm_over_id = gm / id
let ro_ohm = 1 / gds
let cgg_ff = 1e15 * cgg
let ft_ghz = gm / (2 * 3.14159265 * cgg) / 1e9
let margin_v = vds - vdsat
echo "id_ma = $&id_ma"
echo "gm_ms = $&gm_ms"
echo "gm_over_id = $&gm_over_id"
echo "ro_ohm = $&ro_ohm"
echo "cgg_ff = $&cgg_ff"
echo "ft_ghz = $&ft_ghz"
echo "vth_v = $&vth"
echo "vds_minus_vdsat_v = $&margin_v"
.endc
.end
