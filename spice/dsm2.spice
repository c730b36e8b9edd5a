.subckt dsm2 avdd avss dvdd vinp vinn vrefp vrefn vcm ibias clk rst_n bs clkd
xclk clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ck avdd avss clkgen
xbias ibias vbp vbcp vbn vbcn avdd avss bias

xi1 vinp vinn vrefp vrefn vcm v1p v1n sum1p sum1m sum1m sum1p vbp vbcp vbn vbcn
+ p1 p1b p1d p1db p2 p2b dacp dacpb dacn dacnb rst rstb avdd avss integ1
xi2 v1p v1n vrefp vrefn vcm v2p v2n sum2p sum2m sum2m sum2p vbp vbcp vbn vbcn
+ p1 p1b p1d p1db p2 p2b dacp dacpb dacn dacnb rst rstb avdd avss integ2

xcmp v2p v2n p1 p1b rst y yb avdd avss comp
xdac y p2d dacp dacpb dacn dacnb avdd avss dacsel
xout y ck bs clkd dvdd avss outbuf

* estimated wire loads: phase lines run the length of both integrators
xw_p1 p1 avss cparasitic c=60f
xw_p1b p1b avss cparasitic c=60f
xw_p1d p1d avss cparasitic c=60f
xw_p1db p1db avss cparasitic c=60f
xw_p2 p2 avss cparasitic c=60f
xw_p2b p2b avss cparasitic c=60f
xw_p2d p2d avss cparasitic c=10f
xw_dacp dacp avss cparasitic c=50f
xw_dacpb dacpb avss cparasitic c=50f
xw_dacn dacn avss cparasitic c=50f
xw_dacnb dacnb avss cparasitic c=50f
xw_rst rst avss cparasitic c=40f
xw_rstb rstb avss cparasitic c=40f

* reference, common mode and bias lines
xw_vrefp vrefp avss cparasitic c=60f
xw_vrefn vrefn avss cparasitic c=60f
xw_vcm vcm avss cparasitic c=80f
xw_vbp vbp avss cparasitic c=20f
xw_vbcp vbcp avss cparasitic c=20f
xw_vbn vbn avss cparasitic c=20f
xw_vbcn vbcn avss cparasitic c=20f

* loop signals
xw_v1p v1p avss cparasitic c=20f
xw_v1n v1n avss cparasitic c=20f
xw_v2p v2p avss cparasitic c=10f
xw_v2n v2n avss cparasitic c=10f
xw_y y avss cparasitic c=10f
xw_ck ck avss cparasitic c=10f
.ends dsm2
