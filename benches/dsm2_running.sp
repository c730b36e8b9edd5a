* start of a running modulator: integrators at vcm, cmfb control near its settled level
.ic v(xdut.v1p)=1.5 v(xdut.v1n)=1.5 v(xdut.v2p)=1.5 v(xdut.v2n)=1.5
.ic v(xdut.sum1p)=1.5 v(xdut.sum1m)=1.5 v(xdut.xi2.sump)=1.5 v(xdut.xi2.summ)=1.5
.ic v(xdut.xi1.xota.cmc)=0.8 v(xdut.xi2.xota.cmc)=0.9
