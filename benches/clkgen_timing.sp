clkgen phase timing and supply current with the switch, buffer and comparator loads
.param tclk=488.28n
.param tstart={4*tclk}

Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 100n 0 102n {vdd})
Rrst rst_src rst_n 50

xdut clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db rst rstb ck avdd avss clkgen

* switch networks with every signal pin at vcm
Vmid mid 0 1.5
xsc1 mid mid mid mid mid mid mid mid mid p1 p1b p1d p1db p2 p2b dacp dacpb dacn dacnb rst rstb avdd avss sc1
xsc2 mid mid mid mid mid mid mid mid mid p1 p1b p1d p1db p2 p2b dacp dacpb dacn dacnb rst rstb avdd avss sc2

* reference gate select on the same supply, y held high
xdac avdd p2d dacp dacpb dacn dacnb avdd avss dacsel

* output buffer on its own supply
Vdvdd dvdd 0 {dvdd}
xout avss ck bs clkd dvdd avss outbuf
Cbs bs 0 20f
Cclkd clkd 0 20f

* gates of the cmfb switches of ota1 and ota2 and the comparator clock
xcmfb_p1 mid p1 mid avss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
xcmfb_p1b mid p1b mid avdd sg13_hv_pmos w=16u l=0.45u ng=1 m=1
xcmfb_p2 mid p2 mid avss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
xcmfb_p2b mid p2b mid avdd sg13_hv_pmos w=16u l=0.45u ng=1 m=1
xcomp_n avss p1 avss avss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xcomp_p avdd p1 avdd avdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1

* wiring
Cw1 p1 0 60f
Cw2 p1b 0 60f
Cw3 p2 0 60f
Cw4 p2b 0 60f
Cw5 p1d 0 60f
Cw6 p1db 0 60f
Cw7 p2d 0 20f
Cw8 p2db 0 20f
Cw9 rst 0 60f
Cw10 rstb 0 60f
Cw11 ck 0 20f
Cw12 dacp 0 50f
Cw13 dacpb 0 50f
Cw14 dacn 0 50f
Cw15 dacnb 0 50f

.ic v(clk)=0 v(p1)=0 v(p1d)=0 v(p2)={vdd} v(p2d)={vdd}

.control
set num_threads=1
save avdd clk p1 p1b p1d p1db p2 p2b p2d p2db vavdd#branch
tran 0.02n 4u 0 0.2n
let vh = v(avdd)[0]/2
let t0 = 4*488.28e-9

* phase 1 ends
meas tran a_p1 when v(p1)=$&vh fall=1 td=$&t0
meas tran a_p1b when v(p1b)=$&vh rise=1 td=$&t0
meas tran a_p1d when v(p1d)=$&vh fall=1 td=$&t0
meas tran a_p1db when v(p1db)=$&vh rise=1 td=$&t0
meas tran a_p2 when v(p2)=$&vh rise=1 td=$&t0
meas tran a_p2b when v(p2b)=$&vh fall=1 td=$&t0
meas tran a_p2d when v(p2d)=$&vh rise=1 td=$&t0
meas tran a_p2db when v(p2db)=$&vh fall=1 td=$&t0

* phase 2 ends, one half period later
let t1 = t0 + 488.28e-9/2
meas tran b_p2 when v(p2)=$&vh fall=1 td=$&t1
meas tran b_p2b when v(p2b)=$&vh rise=1 td=$&t1
meas tran b_p2d when v(p2d)=$&vh fall=1 td=$&t1
meas tran b_p2db when v(p2db)=$&vh rise=1 td=$&t1
meas tran b_p1 when v(p1)=$&vh rise=1 td=$&t1
meas tran b_p1b when v(p1b)=$&vh fall=1 td=$&t1
meas tran b_p1d when v(p1d)=$&vh rise=1 td=$&t1
meas tran b_p1db when v(p1db)=$&vh fall=1 td=$&t1

* driver edges, both phases and their delayed taps
let v10 = v(avdd)[0]*0.1
let v90 = v(avdd)[0]*0.9
let edges = vector(12)
let k = 0
foreach node p1 p1b p1d p1db p2 p2b
  meas tran edge_r trig v($node) val=$&v10 rise=1 td=$&t0 targ v($node) val=$&v90 rise=1 td=$&t0
  meas tran edge_f trig v($node) val=$&v90 fall=1 td=$&t0 targ v($node) val=$&v10 fall=1 td=$&t0
  let edges[k] = edge_r
  let edges[k+1] = edge_f
  let k = k + 2
end

* four whole cycles
let t2 = t0 + 4*488.28e-9
meas tran iavg avg i(vavdd) from=$&t0 to=$&t2

let gaps = vector(4)
let gaps[0] = a_p2 - a_p1d
let gaps[1] = a_p2b - a_p1db
let gaps[2] = b_p1 - b_p2d
let gaps[3] = b_p1b - b_p2db
let gap_min_ns = 1e9*vecmin(gaps)
let p1d_lag_ns = 1e9*(a_p1d - a_p1)
let p2d_lag_ns = 1e9*(b_p2d - b_p2)
let window_ns = 1e9*(b_p2 - a_p2d)
let p1d_rise_ns = 1e9*(b_p1d - b_p1)
let p2d_rise_ns = 1e9*(a_p2d - a_p2)
let skews = vector(8)
let skews[0] = abs(a_p1b - a_p1)
let skews[1] = abs(a_p1db - a_p1d)
let skews[2] = abs(a_p2b - a_p2)
let skews[3] = abs(a_p2db - a_p2d)
let skews[4] = abs(b_p1b - b_p1)
let skews[5] = abs(b_p1db - b_p1d)
let skews[6] = abs(b_p2b - b_p2)
let skews[7] = abs(b_p2db - b_p2d)
let skew_max_ns = 1e9*vecmax(skews)
let edge_ns = 1e9*vecmax(edges)
let edge_min_ns = 1e9*vecmin(edges)
let iavg_ua = -1e6*iavg
echo "gap_min_ns = $&gap_min_ns"
echo "p1d_lag_ns = $&p1d_lag_ns"
echo "p2d_lag_ns = $&p2d_lag_ns"
echo "window_ns = $&window_ns"
echo "p1d_rise_ns = $&p1d_rise_ns"
echo "p2d_rise_ns = $&p2d_rise_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "edge_ns = $&edge_ns"
echo "edge_min_ns = $&edge_min_ns"
echo "iavg_ua = $&iavg_ua"
.endc
.end
