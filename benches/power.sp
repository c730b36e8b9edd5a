* analog supply power of the running modulator
.include dsm2_fixture.sp
.include dsm2_running.sp

.param vin=0.05 s0=1 tramp=1n
.param tperiod=488.28125n tclk=100n trst={tclk+2.25*tperiod}
.param tfrom={tclk+32*tperiod} tto={tclk+48*tperiod}

.save v(bs) i(vavdd)
.tran 2n {tto+1n} 0 1n

.meas tran iavdd avg i(vavdd) from={tfrom} to={tto}
.meas tran avdd_mw param='-iavdd*vdd*1e3'
.end
