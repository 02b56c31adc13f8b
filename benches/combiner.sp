combiner and output buffer bench, nine taps on a and m, 4.5 GHz and 2.7 GHz

.param fref=500e6
.param tref={1/fref} tsp={tref/9} tedge=40p tstart=200p
.option method=trap

* supplies
Vdut vdut 0 {vdd}

* bench-only phase generator
* Ideal sources behind 200 ohm stand in for the line taps. p(n-1) rises n-1 spacings after the start,
* and q(n) falls half a spacing later, as the mid node of stage n does.
Vp0 sp0 0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
Rp0 sp0 p0 200
Vp1 sp1 0 PULSE(0 {vdd} {tstart+1*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rp1 sp1 p1 200
Vp2 sp2 0 PULSE(0 {vdd} {tstart+2*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rp2 sp2 p2 200
Vp3 sp3 0 PULSE(0 {vdd} {tstart+3*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rp3 sp3 p3 200
Vp4 sp4 0 PULSE(0 {vdd} {tstart+4*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rp4 sp4 p4 200
Vp5 sp5 0 PULSE(0 {vdd} {tstart+5*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rp5 sp5 p5 200
Vp6 sp6 0 PULSE(0 {vdd} {tstart+6*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rp6 sp6 p6 200
Vp7 sp7 0 PULSE(0 {vdd} {tstart+7*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rp7 sp7 p7 200
Vp8 sp8 0 PULSE(0 {vdd} {tstart+8*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rp8 sp8 p8 200
Vq1 sq1 0 PULSE({vdd} 0 {tstart+0.5*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rq1 sq1 q1 200
Vq2 sq2 0 PULSE({vdd} 0 {tstart+1.5*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rq2 sq2 q2 200
Vq3 sq3 0 PULSE({vdd} 0 {tstart+2.5*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rq3 sq3 q3 200
Vq4 sq4 0 PULSE({vdd} 0 {tstart+3.5*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rq4 sq4 q4 200
Vq5 sq5 0 PULSE({vdd} 0 {tstart+4.5*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rq5 sq5 q5 200
Vq6 sq6 0 PULSE({vdd} 0 {tstart+5.5*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rq6 sq6 q6 200
Vq7 sq7 0 PULSE({vdd} 0 {tstart+6.5*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rq7 sq7 q7 200
Vq8 sq8 0 PULSE({vdd} 0 {tstart+7.5*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rq8 sq8 q8 200
Vq9 sq9 0 PULSE({vdd} 0 {tstart+8.5*tsp} {tedge} {tedge} {tref/2-tedge} {tref})
Rq9 sq9 q9 200

* tap buffers
Xta1 p0 a1 vdut 0 tapbuf
Xta2 p1 a2 vdut 0 tapbuf
Xta3 p2 a3 vdut 0 tapbuf
Xta4 p3 a4 vdut 0 tapbuf
Xta5 p4 a5 vdut 0 tapbuf
Xta6 p5 a6 vdut 0 tapbuf
Xta7 p6 a7 vdut 0 tapbuf
Xta8 p7 a8 vdut 0 tapbuf
Xta9 p8 a9 vdut 0 tapbuf
Xtm1 q1 m1 vdut 0 tapbuf
Xtm2 q2 m2 vdut 0 tapbuf
Xtm3 q3 m3 vdut 0 tapbuf
Xtm4 q4 m4 vdut 0 tapbuf
Xtm5 q5 m5 vdut 0 tapbuf
Xtm6 q6 m6 vdut 0 tapbuf
Xtm7 q7 m7 vdut 0 tapbuf
Xtm8 q8 m8 vdut 0 tapbuf
Xtm9 q9 m9 vdut 0 tapbuf

* combiner, output buffer and fabric clock load
Xcomb a1 a2 a3 a4 a5 a6 a7 a8 a9 m1 m2 m3 m4 m5 m6 m7 m8 m9 mix vdut 0 combiner
Xout mix clk vdut 0 outbuf
Cload clk 0 100f

* wire on the bench nets
Cwp0 p0 0 {cwire*cscale}
Cwp1 p1 0 {cwire*cscale}
Cwp2 p2 0 {cwire*cscale}
Cwp3 p3 0 {cwire*cscale}
Cwp4 p4 0 {cwire*cscale}
Cwp5 p5 0 {cwire*cscale}
Cwp6 p6 0 {cwire*cscale}
Cwp7 p7 0 {cwire*cscale}
Cwp8 p8 0 {cwire*cscale}
Cwq1 q1 0 {cwire*cscale}
Cwq2 q2 0 {cwire*cscale}
Cwq3 q3 0 {cwire*cscale}
Cwq4 q4 0 {cwire*cscale}
Cwq5 q5 0 {cwire*cscale}
Cwq6 q6 0 {cwire*cscale}
Cwq7 q7 0 {cwire*cscale}
Cwq8 q8 0 {cwire*cscale}
Cwq9 q9 0 {cwire*cscale}
Cwa1 a1 0 {cwire*cscale}
Cwa2 a2 0 {cwire*cscale}
Cwa3 a3 0 {cwire*cscale}
Cwa4 a4 0 {cwire*cscale}
Cwa5 a5 0 {cwire*cscale}
Cwa6 a6 0 {cwire*cscale}
Cwa7 a7 0 {cwire*cscale}
Cwa8 a8 0 {cwire*cscale}
Cwa9 a9 0 {cwire*cscale}
Cwm1 m1 0 {cwire*cscale}
Cwm2 m2 0 {cwire*cscale}
Cwm3 m3 0 {cwire*cscale}
Cwm4 m4 0 {cwire*cscale}
Cwm5 m5 0 {cwire*cscale}
Cwm6 m6 0 {cwire*cscale}
Cwm7 m7 0 {cwire*cscale}
Cwm8 m8 0 {cwire*cscale}
Cwm9 m9 0 {cwire*cscale}
Cwmix mix 0 {cwire*cscale}
Cwclk clk 0 {cwire*cscale}

.control
foreach fr 500e6 300e6
  alterparam fref=$fr
  reset
  let tref = 1/$fr
  let tsp = tref/9
  * second reference cycle, tstart is 200p
  let t1 = 200p + tref
  let tstop = t1 + 1.2*tref
  tran 1p $&tstop 0 2p
  let vh = v(vdut)[0]/2
  let vlo = v(vdut)[0]*0.2
  let vhi = v(vdut)[0]*0.8

  * path delays and pulse widths
  let d = vector(9)
  let w = vector(9)
  foreach n 0 1 2 3 4 5 6 7 8
    let tw = t1 + $n*tsp - 20p
    meas tran tin when v(p$n)=$&vh rise=1 td=$&tw
    meas tran tout when v(clk)=$&vh rise=1 td=$&tin
    meas tran toff when v(clk)=$&vh fall=1 td=$&tout
    let d[$n] = (tout - tin)*1e12
    let w[$n] = toff - tout
  end
  let spread = vecmax(d) - vecmin(d)
  let duty = mean(w)/tsp*100
  let dutymin = vecmin(w)/tsp*100
  let dutymax = vecmax(w)/tsp*100

  * output edges
  meas tran tr20 when v(clk)=$&vlo rise=1 td=$&t1
  meas tran tr80 when v(clk)=$&vhi rise=1 td=$&tr20
  meas tran tf80 when v(clk)=$&vhi fall=1 td=$&tr80
  meas tran tf20 when v(clk)=$&vlo fall=1 td=$&tf80
  let trise = (tr80 - tr20)*1e12
  let tfall = (tf20 - tf80)*1e12

  * rising edges in one reference cycle
  meas tran tfirst when v(clk)=$&vh rise=1 td=$&t1
  let wstart = tfirst - tsp/2
  let wend = wstart + tref
  let edges = 0
  foreach k 1 2 3 4 5 6 7 8 9 10
    meas tran tk when v(clk)=$&vh rise=$k td=$&wstart
    if tk < wend
      let edges = edges + 1
    end
  end

  * supply power of taps, combiner and buffer
  let tend = t1 + tref
  meas tran iavg avg i(vdut) from=$&t1 to=$&tend
  let power = -iavg*v(vdut)[0]*1e3

  if $fr = 500e6
    echo "path_spread_ps = $&spread"
    echo "duty_pct = $&duty"
    echo "duty_min_pct = $&dutymin"
    echo "duty_max_pct = $&dutymax"
    echo "rise_ps = $&trise"
    echo "fall_ps = $&tfall"
    echo "edges_per_ref = $&edges"
    echo "power_mw = $&power"
    foreach n 1 2 3 4 5 6 7 8 9
      let dn = d[$n - 1]
      echo "path_ps_$n = $&dn"
    end
  else
    echo "path_spread_low_ps = $&spread"
    echo "duty_low_pct = $&duty"
    echo "edges_per_ref_low = $&edges"
  end
end
.endc
.end
