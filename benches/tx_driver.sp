TX driver bench, PRBS7 through the CRDW over the interposer route
.include channel/interposer.sp
.include benches/standin.sp

* supplies
Vdd vdd 0 {vdd}
Vtx vtx 0 {vdd}
Vhalf vh 0 {vdd/2}

* serialiser stand-in, PRBS7 from 1 ns with 12 ps edges
Vsrc src 0 pwl(
+ 0.0000n 0 1.3065n 0 1.3185n {vdd} 1.3690n {vdd} 1.3810n 0 1.6815n 0 1.6935n {vdd} 1.8065n {vdd}
+ 1.8185n 0 2.0565n 0 2.0685n {vdd} 2.1190n {vdd} 2.1310n 0 2.1815n 0 2.1935n {vdd} 2.2440n {vdd}
+ 2.2560n 0 2.4315n 0 2.4435n {vdd} 2.6815n {vdd} 2.6935n 0 2.8065n 0 2.8185n {vdd} 2.8690n {vdd}
+ 2.8810n 0 3.0565n 0 3.0685n {vdd} 3.1190n {vdd} 3.1310n 0 3.1815n 0 3.1935n {vdd} 3.3065n {vdd}
+ 3.3185n 0 3.4315n 0 3.4435n {vdd} 3.6190n {vdd} 3.6310n 0 3.6815n 0 3.6935n {vdd} 3.7440n {vdd}
+ 3.7560n 0 3.8065n 0 3.8185n {vdd} 3.8690n {vdd} 3.8810n 0 3.9940n 0 4.0060n {vdd} 4.3065n {vdd}
+ 4.3185n 0 4.3690n 0 4.3810n {vdd} 4.4315n {vdd} 4.4435n 0 4.6815n 0 4.6935n {vdd} 4.8690n {vdd}
+ 4.8810n 0 5.0565n 0 5.0685n {vdd} 5.1190n {vdd} 5.1310n 0 5.2440n 0 5.2560n {vdd} 5.3065n {vdd}
+ 5.3185n 0 5.4315n 0 5.4435n {vdd} 5.5565n {vdd} 5.5685n 0 5.6190n 0 5.6310n {vdd} 5.7440n {vdd}
+ 5.7560n 0 5.8065n 0 5.8185n {vdd} 5.8690n {vdd} 5.8810n 0 5.9315n 0 5.9435n {vdd} 6.0565n {vdd}
+ 6.0685n 0 6.1190n 0 6.1310n {vdd} 6.3690n {vdd} 6.3810n 0 6.4315n 0 6.4435n {vdd} 6.5565n {vdd}
+ 6.5685n 0 6.7440n 0 6.7560n {vdd} 6.8690n {vdd} 6.8810n 0 6.9315n 0 6.9435n {vdd} 6.9940n {vdd}
+ 7.0060n 0 7.1190n 0 7.1310n {vdd} 7.1815n {vdd} 7.1935n 0 7.2440n 0 7.2560n {vdd} 7.4315n {vdd}
+ 7.4435n 0 7.4940n 0 7.5060n {vdd} 7.6815n {vdd} 7.6935n 0 7.8065n 0 7.8185n {vdd} 7.9315n {vdd}
+ 7.9435n 0 8.0565n 0 8.0685n {vdd} 8.1190n {vdd} 8.1310n 0 8.1815n 0 8.1935n {vdd} 8.2440n {vdd}
+ 8.2560n 0 8.3065n 0 8.3185n {vdd} 8.3690n {vdd} 8.3810n 0 8.4315n 0 8.4435n {vdd} 8.8690n {vdd}
+ 8.8810n 0 9.2440n 0 9.2560n {vdd} 9.3065n {vdd} 9.3185n 0 9.6190n 0 9.6310n {vdd} 9.7440n {vdd}
+ 9.7560n 0 9.9940n 0 10.0060n {vdd} 10.0565n {vdd} 10.0685n 0 10.1190n 0 10.1310n {vdd} 10.1815n {vdd}
+ 10.1935n 0 10.3690n 0 10.3810n {vdd} 10.6190n {vdd} 10.6310n 0 10.7440n 0 10.7560n {vdd} 10.8065n {vdd}
+ 10.8185n 0 10.9940n 0 11.0060n {vdd} 11.0565n {vdd} 11.0685n 0 11.1190n 0 11.1310n {vdd} 11.2440n {vdd}
+ 11.2560n 0 11.3690n 0 11.3810n {vdd} 11.5565n {vdd} 11.5685n 0 11.6190n 0 11.6310n {vdd} 11.6815n {vdd}
+ 11.6935n 0 11.7440n 0 11.7560n {vdd} 11.8065n {vdd} 11.8185n 0 11.9315n 0 11.9435n {vdd} 12.2440n {vdd}
+ 12.2560n 0 12.3065n 0 12.3185n {vdd} 12.3690n {vdd} 12.3810n 0 12.6190n 0 12.6310n {vdd} 12.8065n {vdd}
+ 12.8185n 0 12.9940n 0 13.0060n {vdd} 13.0565n {vdd} 13.0685n 0 13.1815n 0 13.1935n {vdd} 13.2440n {vdd}
+ 13.2560n 0 13.3690n 0 13.3810n {vdd} 13.4940n {vdd} 13.5060n 0 13.5565n 0 13.5685n {vdd} 13.6815n {vdd}
+ 13.6935n 0 13.7440n 0 13.7560n {vdd} 13.8065n {vdd} 13.8185n 0 13.8690n 0 13.8810n {vdd} 13.9940n {vdd}
+ 14.0060n 0 14.0565n 0 14.0685n {vdd} 14.3065n {vdd} 14.3185n 0 14.3690n 0 14.3810n {vdd} 14.4940n {vdd}
+ 14.5060n 0 14.6815n 0 14.6935n {vdd} 14.8065n {vdd} 14.8185n 0 14.8690n 0 14.8810n {vdd} 14.9315n {vdd}
+ 14.9435n 0 15.0565n 0 15.0685n {vdd} 15.1190n {vdd} 15.1310n 0 15.1815n 0 15.1935n {vdd} 15.3690n {vdd}
+ 15.3810n 0 15.4315n 0 15.4435n {vdd} 15.6190n {vdd} 15.6310n 0 15.7440n 0 15.7560n {vdd} 15.8690n {vdd}
+ 15.8810n 0 15.9940n 0 16.0060n {vdd} 16.0565n {vdd} 16.0685n 0 16.1190n 0 16.1310n {vdd} 16.1815n {vdd}
+ 16.1935n 0 16.2440n 0 16.2560n {vdd} 16.3065n {vdd} 16.3185n 0 16.3690n 0 16.3810n {vdd} 16.8065n {vdd}
+ 16.8185n 0 17.1815n 0 17.1935n {vdd} 17.2440n {vdd} 17.2560n 0 17.5565n 0 17.5685n {vdd} 17.6815n {vdd}
+ 17.6935n 0 17.9315n 0 17.9435n {vdd} 17.9940n {vdd} 18.0060n 0 18.0565n 0 18.0685n {vdd} 18.1190n {vdd}
+ 18.1310n 0 18.3065n 0 18.3185n {vdd} 18.5565n {vdd} 18.5685n 0 18.6815n 0 18.6935n {vdd} 18.7440n {vdd}
+ 18.7560n 0 18.9315n 0 18.9435n {vdd} 18.9940n {vdd} 19.0060n 0 19.0565n 0 19.0685n {vdd} 19.1815n {vdd}
+ 19.1935n 0 19.3065n 0 19.3185n {vdd} 19.4940n {vdd} 19.5060n 0 19.5565n 0 19.5685n {vdd} 19.6190n {vdd}
+ 19.6310n 0 19.6815n 0 19.6935n {vdd} 19.7440n {vdd} 19.7560n 0 19.8690n 0 19.8810n {vdd} 20.1815n {vdd}
+ 20.1935n 0 20.2440n 0 20.2560n {vdd} 20.3065n {vdd} 20.3185n 0 20.5565n 0 20.5685n {vdd} 20.7440n {vdd}
+ 20.7560n 0 20.9315n 0 20.9435n {vdd} 20.9940n {vdd} 21.0060n 0 21.1190n 0 21.1310n {vdd} 21.1815n {vdd}
+ 21.1935n 0 21.3065n 0 21.3185n {vdd} 21.4315n {vdd} 21.4435n 0 21.4940n 0 21.5060n {vdd} 21.6190n {vdd}
+ 21.6310n 0 21.6815n 0 21.6935n {vdd} 21.7440n {vdd} 21.7560n 0 21.8065n 0 21.8185n {vdd} 21.9315n {vdd}
+ 21.9435n 0 21.9940n 0 22.0060n {vdd} 22.2440n {vdd} 22.2560n 0 22.3065n 0 22.3185n {vdd} 22.4315n {vdd}
+ 22.4435n 0 22.6190n 0 22.6310n {vdd} 22.7440n {vdd} 22.7560n 0 22.8065n 0 22.8185n {vdd} 22.8690n {vdd}
+ 22.8810n 0 22.9940n 0 23.0060n {vdd} 23.0565n {vdd} 23.0685n 0 23.1190n 0 23.1310n {vdd} 23.3065n {vdd}
+ 23.3185n 0 23.3690n 0 23.3810n {vdd} 23.5565n {vdd} 23.5685n 0 23.6815n 0 23.6935n {vdd} 23.8065n {vdd}
+ 23.8185n 0 23.9315n 0 23.9435n {vdd} 23.9940n {vdd} 24.0060n 0 24.0565n 0 24.0685n {vdd} 24.1190n {vdd}
+ 24.1310n 0 24.1815n 0 24.1935n {vdd} 24.2440n {vdd} 24.2560n 0 24.3065n 0 24.3185n {vdd} 24.7440n {vdd}
+ 24.7560n 0 25.1190n 0 25.1310n {vdd} 25.1815n {vdd} 25.1935n 0 25.4940n 0 25.5060n {vdd} 25.6190n {vdd}
+ 25.6310n 0 25.8690n 0 25.8810n {vdd} 25.9315n {vdd} 25.9435n 0 25.9940n 0 26.0060n {vdd} 26.0565n {vdd}
+ 26.0685n 0 26.2440n 0 26.2560n {vdd} 26.4940n {vdd} 26.5060n 0 26.6190n 0 26.6310n {vdd} 26.6815n {vdd}
+ 26.6935n 0 26.8690n 0 26.8810n {vdd} 26.9315n {vdd} 26.9435n 0 26.9940n 0 27.0060n {vdd} 27.1190n {vdd}
+ 27.1310n 0 27.2440n 0 27.2560n {vdd} 27.4315n {vdd} 27.4435n 0 27.4940n 0 27.5060n {vdd} 27.5565n {vdd}
+ 27.5685n 0 27.6190n 0 27.6310n {vdd} 27.6815n {vdd} 27.6935n 0 27.8065n 0 27.8185n {vdd} 28.1190n {vdd}
+ 28.1310n 0 28.1815n 0 28.1935n {vdd} 28.2440n {vdd} 28.2560n 0 28.4940n 0 28.5060n {vdd} 28.6815n {vdd}
+ 28.6935n 0 28.8690n 0 28.8810n {vdd} 28.9315n {vdd} 28.9435n 0 29.0565n 0 29.0685n {vdd} 29.1190n {vdd}
+ 29.1310n 0 29.2440n 0 29.2560n {vdd} 29.3690n {vdd} 29.3810n 0 29.4315n 0 29.4435n {vdd} 29.5565n {vdd}
+ 29.5685n 0 29.6190n 0 29.6310n {vdd} 29.6815n {vdd} 29.6935n 0 29.7440n 0 29.7560n {vdd} 29.8690n {vdd}
+ 29.8810n 0 29.9315n 0 29.9435n {vdd} 30.1815n {vdd} 30.1935n 0 30.2440n 0 30.2560n {vdd} 30.3690n {vdd}
+ 30.3810n 0 30.5565n 0 30.5685n {vdd} 30.6815n {vdd} 30.6935n 0 30.7440n 0 30.7560n {vdd} 30.8065n {vdd}
+ 30.8185n 0 30.9315n 0 30.9435n {vdd} 30.9940n {vdd} 31.0060n 0 31.0565n 0 31.0685n {vdd} 31.2440n {vdd}
+ 31.2560n 0 31.3065n 0 31.3185n {vdd} 31.4940n {vdd} 31.5060n 0 31.6190n 0 31.6310n {vdd} 31.7440n {vdd}
+ 31.7560n 0 31.8690n 0 31.8810n {vdd} 31.9315n {vdd} 31.9435n 0 31.9940n 0 32.0060n {vdd} 32.0565n {vdd}
+ 32.0685n 0 32.1190n 0 32.1310n {vdd} 32.1815n {vdd} 32.1935n 0 32.2440n 0 32.2560n {vdd} 32.6815n {vdd}
+ 32.6935n 0 33.0565n 0 33.0685n {vdd} 33.1190n {vdd} 33.1310n 0 33.4315n 0 33.4435n {vdd} 33.5565n {vdd}
+ 33.5685n 0 33.8065n 0 33.8185n {vdd} 33.8690n {vdd} 33.8810n 0 33.9315n 0 33.9435n {vdd} 33.9940n {vdd}
+ 34.0060n 0 34.1815n 0 34.1935n {vdd} 34.4315n {vdd} 34.4435n 0 34.5565n 0 34.5685n {vdd} 34.6190n {vdd}
+ 34.6310n 0 34.8065n 0 34.8185n {vdd} 34.8690n {vdd} 34.8810n 0 34.9315n 0 34.9435n {vdd} 35.0565n {vdd}
+ 35.0685n 0 35.1815n 0 35.1935n {vdd} 35.3690n {vdd} 35.3810n 0 35.4315n 0 35.4435n {vdd} 35.4940n {vdd}
+ 35.5060n 0 35.5565n 0 35.5685n {vdd} 35.6190n {vdd} 35.6310n 0 35.7440n 0 35.7560n {vdd} 36.0565n {vdd}
+ 36.0685n 0 36.1190n 0 36.1310n {vdd} 36.1815n {vdd} 36.1935n 0 36.4315n 0 36.4435n {vdd} 36.6190n {vdd}
+ 36.6310n 0 36.8065n 0 36.8185n {vdd} 36.8690n {vdd} 36.8810n 0 36.9940n 0 37.0060n {vdd} 37.0565n {vdd}
+ 37.0685n 0 37.1815n 0 37.1935n {vdd} 37.3065n {vdd} 37.3185n 0 37.3690n 0 37.3810n {vdd} 37.4940n {vdd}
+ 37.5060n 0 37.5565n 0 37.5685n {vdd} 37.6190n {vdd} 37.6310n 0 37.6815n 0 37.6935n {vdd} 37.8065n {vdd}
+ 37.8185n 0 37.8690n 0 37.8810n {vdd} 38.1190n {vdd} 38.1310n 0 38.1815n 0 38.1935n {vdd} 38.3065n {vdd}
+ 38.3185n 0
+ )
Rsrc src din 100
Xbuffer din d vdd 0 buffer
Cw_d d 0 1f

* electrical idle from 15 ns to 35 ns, on bit boundaries
Vidle idlesrc 0 pwl(0 0 14.994n 0 15.006n {vdd} 34.994n {vdd} 35.006n 0)
Ridle idlesrc idle 100

* Rp code 4 from static logic
Vrp0 rp0src 0 0
Vrp1 rp1src 0 0
Vrp2 rp2src 0 {vdd}
Rrp0 rp0src rp0 1k
Rrp1 rp1src rp1 1k
Rrp2 rp2src rp2 1k

* transmitter
Xdrv d idle dp dn vtx 0 tx_drv
Xcrdw dp dn wp wn rp0 rp1 rp2 vtx 0 crdw
Xbias dp dn wp wn vtx 0 crdw_bias

* route, victim pair driven, aggressors and clock pair quiet behind 50 ohm
Xroute atp atn wp wn btp btn ctp ctn arp arn fp fn brp brn crp crn 0 interposer
Ratp atp vh 50
Ratn atn vh 50
Rbtp btp vh 50
Rbtn btn vh 50
Rctp ctp vh 50
Rctn ctn vh 50
Rarp arp vh 50
Rarn arn vh 50
Rbrp brp vh 50
Rbrn brn vh 50
Rcrp crp vh 50
Rcrn crn vh 50

* receiver input stand-in
Cinp fp inp {100f*cscale}
Cinn fn inn {100f*cscale}
Rinp inp vh {20k*rscale}
Rinn inn vh {20k*rscale}

* far-end differential probe
Efar far 0 fp fn 1

* KLU: the default sparse solver stops at 8.87 ns at ss with the time step too small
.option klu
.tran 1p 38.5n

.control
run

* set the levels of this corner
let supply = v(vdd)[0]
let half = supply/2
let low10 = supply*0.1
let high90 = supply*0.9
let ui = 62.5e-12
let start = 1e-9
compose bits values 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0

* measure supply current and energy over one period
meas tran i_static avg i(vtx) from=0.3n to=0.9n
meas tran i_idle avg i(vtx) from=33n to=35n
meas tran q_period integ i(vtx) from=5n to=12.9375n
let energy_fj_per_bit = -q_period*supply/127*1e15
let static_ua = -i_static*1e6
let idle_ua = -i_idle*1e6

* measure far-end swing and wire levels
meas tran far_max max v(far) from=5n to=13.1n
meas tran far_min min v(far) from=5n to=13.1n
let swing_mvpp = (far_max - far_min)*1000
meas tran wp_data avg v(wp) from=5n to=12.9375n
meas tran wn_data avg v(wn) from=5n to=12.9375n
meas tran wp_idle avg v(wp) from=33n to=35n
meas tran wn_idle avg v(wn) from=33n to=35n
let wire_dc_mv = (wp_data + wn_data)*500
let idle_cm_mv = (wp_idle + wn_idle)*500

* measure driver edges and latency on isolated bits
meas tran t_rise trig v(dp) val=low10 rise=1 td=12.6050n targ v(dp) val=high90 rise=1 td=12.6050n
meas tran t_fall trig v(dp) val=high90 fall=1 td=8.8550n targ v(dp) val=low10 fall=1 td=8.8550n
meas tran t_lat_rise trig v(d) val=half rise=1 td=12.6050n targ v(far) val=0 rise=1 td=12.6050n
meas tran t_lat_fall trig v(d) val=half fall=1 td=8.8550n targ v(far) val=0 fall=1 td=8.8550n
meas tran dp_cross when v(dp)=half cross=1 td=12.6050n
let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12
let latency_rise_ps = t_lat_rise*1e12
let latency_fall_ps = t_lat_fall*1e12
let driver_delay = dp_cross - (start + 186*ui)

* measure p/n skew on every edge of the period
* Each search starts 20 ps before the expected crossing, two thirds of a UI after
* the previous edge, and a search that finds nothing leaves its -1.
let skew_ps = 0
let skew_edges = 0
let skew_failed = 0
let k = 64
while k < 191
  let now = bits[k - 127*floor(k/127)]
  let before = bits[k - 1 - 127*floor((k - 1)/127)]
  if now ne before
    let from = start + k*ui + driver_delay - 20e-12
    let tp = -1
    let tn = -1
    meas tran tp when v(dp)=half cross=1 td=$&from
    meas tran tn when v(dn)=half cross=1 td=$&from
    if tp < 0 or tn < 0
      let skew_failed = skew_failed + 1
    else
      let gap = abs(tp - tn)*1e12
      if gap > skew_ps
        let skew_ps = gap
      end
      let skew_edges = skew_edges + 1
    end
  end
  let k = k + 1
end

* measure idle, the far-end differential once the last bit has arrived
meas tran idle_max max v(far) from=15.3n to=35n
meas tran idle_min min v(far) from=15.3n to=35n
let idle_diff_mv = abs(idle_max)*1000
if abs(idle_min) > abs(idle_max)
  let idle_diff_mv = abs(idle_min)*1000
end

* resample the far end on a uniform grid
linearize v(far)
let far = v(far)
let grid = time[1] - time[0]
let ui = 62.5e-12
let start = 1e-9
compose bits values 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0

* find the best phase over bits 64 to 190, 48 phases across 3 UI
let eye_height_mv = -1000
let phase = 0
let j = 0
while j < 48
  let offset = j*ui/16
  let low1 = 10
  let high0 = -10
  let k = 64
  while k < 191
    let sample = far[floor((start + k*ui + offset)/grid + 0.5)]
    if bits[k - 127*floor(k/127)] > 0.5
      if sample < low1
        let low1 = sample
      end
    else
      if sample > high0
        let high0 = sample
      end
    end
    let k = k + 1
  end
  if (low1 - high0)*1000 > eye_height_mv
    let eye_height_mv = (low1 - high0)*1000
    let phase = offset
  end
  let j = j + 1
end
let sample_delay_ps = phase*1e12

* check the first 48 bits after idle at the same phase
let low1 = 10
let high0 = -10
let k = 544
let wake_first_mv = far[floor((start + k*ui + phase)/grid + 0.5)]*1000
if bits[k - 127*floor(k/127)] < 0.5
  let wake_first_mv = -wake_first_mv
end
while k < 592
  let sample = far[floor((start + k*ui + phase)/grid + 0.5)]
  if bits[k - 127*floor(k/127)] > 0.5
    if sample < low1
      let low1 = sample
    end
  else
    if sample > high0
      let high0 = sample
    end
  end
  let k = k + 1
end
let wake_eye_mv = (low1 - high0)*1000

* report
let swing_mvpp = tran1.swing_mvpp
let isi_pct = 100*(swing_mvpp - eye_height_mv)/swing_mvpp
let skew_ps = tran1.skew_ps
let skew_edges = tran1.skew_edges
let skew_failed = tran1.skew_failed
let rise_ps = tran1.rise_ps
let fall_ps = tran1.fall_ps
let latency_rise_ps = tran1.latency_rise_ps
let latency_fall_ps = tran1.latency_fall_ps
let energy_fj_per_bit = tran1.energy_fj_per_bit
let static_ua = tran1.static_ua
let idle_ua = tran1.idle_ua
let wire_dc_mv = tran1.wire_dc_mv
let idle_cm_mv = tran1.idle_cm_mv
let idle_diff_mv = tran1.idle_diff_mv
print swing_mvpp eye_height_mv isi_pct sample_delay_ps
print skew_ps skew_edges skew_failed rise_ps fall_ps latency_rise_ps latency_fall_ps
print energy_fj_per_bit static_ua idle_ua wire_dc_mv idle_cm_mv
print idle_diff_mv wake_first_mv wake_eye_mv
rusage totaltime
.endc
.end
