* Rendered by `hungflop run` at commit 5ea9282 with 8 sessions (its run folder's deck.sp), paths made relative; UPDATE_DECKS=1 cargo test --release --test decks renders it again
* hungflop metastability bench: sky130_fd_sc_hd__dfxtp_1, sky130 nominal
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "netlists/sky130/sky130_fd_sc_hd__dfxtp_1.spice"
.temp 25

.param vdd=1.8
.param clock_ramp=2.0412333333333333e-10 data_ramp=2.0412333333333333e-10
.param t_power=5.0000000000000002e-11 t_first=3.0412333333333332e-10 t_fall=6.5824666666666668e-10 t_edge=1.2623700000000001e-9 t_data=1.1623700000000000e-9
* s=1: data rises onto a stored 0; s=0: data falls onto a stored 1
.param s=1 u=0 c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0
.param t_switch={t_data + c0 + c1 + c2 + c3 + c4 + c5 + c6 + c7 + u}

* Norton drives from behavioural sources, which set no breakpoints: with reltol below 1e-9 ngspice
* fails on a voltage source's branch current, and the tiny steps after a pwl breakpoint fail to
* converge at level 4 on a netlist without wiring capacitance.
* The supply ramps up from zero (the transient starts with uic) and the first clock edge sets the state.
.param r_drive=1 r_supply=0.01
.func ramp(t, t0, w) {t < t0 ? 0 : (t > t0 + w ? 1 : (t - t0) / w)}
Bsupply 0 vdd I = vdd / r_supply * ramp(time, 0, t_power)
Rsupply vdd 0 {r_supply}
Bclock 0 clock I = vdd / r_drive * (ramp(time, t_first - clock_ramp/2, clock_ramp) - ramp(time, t_fall - clock_ramp/2, clock_ramp) + ramp(time, t_edge - clock_ramp/2, clock_ramp))
Rclock clock 0 {r_drive}
Bdata 0 data I = vdd / r_drive * ((1 - s) * ramp(time, 0, t_power) + (2*s - 1) * ramp(time, t_switch - data_ramp/2, data_ramp))
Rdata data 0 {r_drive}

Xdut clock data 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Xload clock q 0 0 vdd vdd q_load sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
set numdgt=15
setplot const
let vdd = 1.8
let high = 0.9 * vdd
let low = 0.1 * vdd
let half = 0.5 * vdd
let t_edge = 1.2623700000000001e-9
let t_stop = 2.7630000000000001e-9
let t_step = 9.9999999999999998e-13
* accuracy levels 0 to 5
compose reltols values 1e-6 1e-7 1e-8 1e-9 1e-10 1e-11
compose abstols values 1e-15 1e-16 1e-17 1e-18 1e-19 1e-20
compose vntols values 1e-9 1e-10 1e-11 1e-12 1e-13 1e-14
compose gmins values 1e-15 1e-16 1e-17 1e-18 1e-19 1e-20
let cs = vector(8) * 0
* results of a point, kept in this plot
let t_end = 0
let v_end = 0
let fin = 0
let band = 0
let left = 0
let completion = 0
let delay = 0
let passes = 8
let first_count = 24
let next_count = 12
let first_window = 5.0000000000000003e-10
let normal_u = -2.4999999999999986e-10
let level_cap = 4
* the watch after the edge is sized from the first passes' tau, after pass watch_pass
let watch_pass = 2
let watch_taus = 28
let rdeep = vector(8) * 0
let normals = vector(2) * 0
* two entries always: a one-value compose makes a scalar that cannot be indexed
compose edges values 0 2
let edge_count = 1

* normal points: data far ahead of the edge, both stored values
let e = 0
while e < 2
  let s = 1 - e
  let u = normal_u
  let level = level_cap
  if s = 1
    echo -n "normal edge=rise level=$&level " >> records.txt
  else
    echo -n "normal edge=fall level=$&level " >> records.txt
  end
* simulate the offset u of edge s at accuracy level 'level'; the caller has echoed the record's head
alterparam s = $&s
alterparam u = $&u
reset
let rt = reltols[level]
let at = abstols[level]
let vt = vntols[level]
let gm = gmins[level]
option reltol=$&rt abstol=$&at vntol=$&vt gmin=$&gm
* uic: the operating point of an unset latch is its metastable state, which fails to converge at level 5
tran $&t_step $&t_stop 0 $&t_step uic
let const.t_end = time[length(time) - 1]
let const.v_end = v(q)[length(v(q)) - 1]
let const.fin = 0.5
if const.v_end > const.high
  let const.fin = 1
end
if const.v_end < const.low
  let const.fin = 0
end
* the output must leave its final band after the edge, or the point is quiet
let const.band = const.high
if const.fin = 0
  let const.band = const.low
end
let const.left = 0
if const.fin = 1
  let const.left = vecmax((v(q) lt const.high) * (time gt const.t_edge))
end
if const.fin = 0
  let const.left = vecmax((v(q) gt const.low) * (time gt const.t_edge))
end
let const.completion = -1
let const.delay = -1
if const.left > 0.5
  let tq = -1
  let t50 = -1
  meas tran tq when v(q)=$&const.band cross=LAST from=$&const.t_edge
  meas tran t50 when v(q)=$&const.half cross=LAST from=$&const.t_edge
  let const.completion = tq
  let const.delay = t50 - const.t_edge
  if tq < 0
    echo "error why=completion_not_measured" >> records.txt
  end
end
setplot const
if t_end < t_stop * (1 - 1e-9)
  echo "error why=transient_ended_early t_end=$&t_end" >> records.txt
end
if fin = 1
  echo -n "u=$&u final=1 " >> records.txt
end
if fin = 0
  echo -n "u=$&u final=0 " >> records.txt
end
if fin = 0.5
  echo -n "u=$&u final=x " >> records.txt
end
if completion < 0
  echo "completion=none" >> records.txt
else
  print completion >> records.txt
end
destroy all

  if delay < 0
    echo "error why=normal_point_without_transition" >> records.txt
  end
  if s = 1
    echo -n "normal_delay edge=rise " >> records.txt
  else
    echo -n "normal_delay edge=fall " >> records.txt
  end
  print delay >> records.txt
  let normals[e] = completion
  let e = e + 1
end

* passes
let first_stop = t_stop
let e = 0
while e < edge_count
  let s = edges[e]
  let t_stop = first_stop
  let cs = vector(8) * 0
  let k = 0
  while k < passes
    let level = k
    if level > level_cap
      let level = level_cap
    end
    if k = 0
      let n = first_count
      let w = first_window
    else
      let n = next_count
      let w = w / 10
    end
    let j = 0
    while j < 8
      let cj = 0
      if j <= k
        let cj = cs[j]
      end
      alterparam c$&j = $&cj
      let j = j + 1
    end
    if s = 1
      echo -n "pass kind=search edge=rise " >> records.txt
    else
      echo -n "pass kind=search edge=fall " >> records.txt
    end
    echo -n "index=$&k level=$&level count=$&n window=$&w" >> records.txt
    let j = 0
    while j < 8
      let cj = 0
      if j <= k
        let cj = cs[j]
      end
      echo -n " c$&j=$&cj" >> records.txt
      let j = j + 1
    end
    echo "" >> records.txt
    let finals = vector(n) * 0
    let us = vector(n) * 0
    let deepest = 0
    let i = 0
    while i < n
      let u = w * ((i + 0.5) / n - 0.5)
      if s = 1
        echo -n "point kind=search edge=rise " >> records.txt
      else
        echo -n "point kind=search edge=fall " >> records.txt
      end
      echo -n "pass=$&k level=$&level index=$&i " >> records.txt
* simulate the offset u of edge s at accuracy level 'level'; the caller has echoed the record's head
alterparam s = $&s
alterparam u = $&u
reset
let rt = reltols[level]
let at = abstols[level]
let vt = vntols[level]
let gm = gmins[level]
option reltol=$&rt abstol=$&at vntol=$&vt gmin=$&gm
* uic: the operating point of an unset latch is its metastable state, which fails to converge at level 5
tran $&t_step $&t_stop 0 $&t_step uic
let const.t_end = time[length(time) - 1]
let const.v_end = v(q)[length(v(q)) - 1]
let const.fin = 0.5
if const.v_end > const.high
  let const.fin = 1
end
if const.v_end < const.low
  let const.fin = 0
end
* the output must leave its final band after the edge, or the point is quiet
let const.band = const.high
if const.fin = 0
  let const.band = const.low
end
let const.left = 0
if const.fin = 1
  let const.left = vecmax((v(q) lt const.high) * (time gt const.t_edge))
end
if const.fin = 0
  let const.left = vecmax((v(q) gt const.low) * (time gt const.t_edge))
end
let const.completion = -1
let const.delay = -1
if const.left > 0.5
  let tq = -1
  let t50 = -1
  meas tran tq when v(q)=$&const.band cross=LAST from=$&const.t_edge
  meas tran t50 when v(q)=$&const.half cross=LAST from=$&const.t_edge
  let const.completion = tq
  let const.delay = t50 - const.t_edge
  if tq < 0
    echo "error why=completion_not_measured" >> records.txt
  end
end
setplot const
if t_end < t_stop * (1 - 1e-9)
  echo "error why=transient_ended_early t_end=$&t_end" >> records.txt
end
if fin = 1
  echo -n "u=$&u final=1 " >> records.txt
end
if fin = 0
  echo -n "u=$&u final=0 " >> records.txt
end
if fin = 0.5
  echo -n "u=$&u final=x " >> records.txt
end
if completion < 0
  echo "completion=none" >> records.txt
else
  print completion >> records.txt
end
destroy all

      let finals[i] = fin
      let us[i] = u
      if k <= watch_pass
        if fin = 0.5
          echo "error why=censored_before_the_watch_is_sized pass=$&k" >> records.txt
        end
        let r = 0
        if completion > 0
          let r = completion - normals[0]
          if fin = 0
            let r = completion - normals[1]
          end
        end
        if r > deepest
          let deepest = r
        end
      end
      let i = i + 1
    end
    let rdeep[k] = deepest
    if k = watch_pass
      let tau_first = (rdeep[watch_pass] - rdeep[0]) / (watch_pass * ln(10))
      if tau_first <= 0
        echo "error why=first_passes_do_not_lengthen pass=$&k" >> records.txt
      end
      * whole picoseconds: tran receives t_stop through $&, with 6 significant digits
      let t_stop = ceil((vecmax(normals) + watch_taus * tau_first) * 1e12) * 1e-12
      if s = 1
        echo -n "watch edge=rise " >> records.txt
      else
        echo -n "watch edge=fall " >> records.txt
      end
      print t_stop >> records.txt
      if s = 1
        echo -n "first_tau edge=rise " >> records.txt
      else
        echo -n "first_tau edge=fall " >> records.txt
      end
      print tau_first >> records.txt
    end
    * centre the next pass on the first change of final value
    if k + 1 < passes
      let b = -1
      let i = 0
      while i < n - 1
        if b < 0
          if finals[i] ne finals[i + 1]
            let b = i
          end
        end
        let i = i + 1
      end
      if b < 0
        echo "error why=bracket_lost pass=$&k" >> records.txt
        let k = passes
        let e = edge_count
      else
        let next = k + 1
        let cs[next] = (us[b] + us[b + 1]) / 2
      end
    end
    let k = k + 1
  end
  let e = e + 1
end

echo "end" >> records.txt
.endc
.end
