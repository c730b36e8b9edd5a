* start of a running modulator: integrators at vcm, cmfb control near its settled level
* signoff renames inner nodes of the drawn integrators only one level below the deck, so cmc of each is
* written here as extracted (xota_cmc)
.ic v(xdut.v1p)=1.5 v(xdut.v1n)=1.5 v(xdut.v2p)=1.5 v(xdut.v2n)=1.5
.ic v(xdut.sum1p)=1.5 v(xdut.sum1m)=1.5 v(xdut.sum2p)=1.5 v(xdut.sum2m)=1.5
.ic v(xdut.xi1.xota_cmc)=0.8 v(xdut.xi2.xota_cmc)=0.9
