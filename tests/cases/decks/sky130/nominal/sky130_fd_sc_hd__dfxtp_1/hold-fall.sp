* Rendered by `hungflop run` at commit 5ea9282 with 8 sessions (its run folder's deck.sp), paths made relative; UPDATE_DECKS=1 cargo test --release --test decks renders it again
* hold_rising fall_constraint of sky130_fd_sc_hd__dfxtp_1 at nominal (tt, 1.8 V, 25 C), data falling, by bisection on the data-to-clock separation.
* Rising clock edge A (fast, as is the clock's fall) stores 0; the data then moves to
* 1 long before edge B, which rises at the clock slew under test,
* and its edge under test moves to 0 at a separation of k quanta from B's 50 percent point.
* Criterion: a separation passes when the output ends at the value B must store and its
* clock-to-output delay is at most 1.1499999999999999e0 times that at the longest separation.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "netlists/sky130/sky130_fd_sc_hd__dfxtp_1.spice"
.temp 25
.param vdd=1.8
.param load=9.0016199999999997e-15 quantum=5.0000000000000002e-14 k=0
.param rc=1e-10 ra=1e-11 ff=1e-11 high=1e-9 ta=1e-10 tb=6e-9 tbm=6.05e-9
.param te=3e-9 de=1e-11 dt=1e-11 at=0.5
.param tt={tbm + k*quantum}
vsupply_VGND VGND 0 0
vsupply_VNB VNB 0 0
vsupply_VPB VPB 0 {vdd}
vsupply_VPWR VPWR 0 {vdd}
vclk clk 0 pwl(0 0 {ta} 0 {ta+ra} {vdd} {ta+ra+high} {vdd} {ta+ra+high+ff} 0 {tb} 0 {tb+rc} {vdd})
vdata data 0 pwl(0 0 {te} 0 {te+de} {vdd}
+ {tt-at*dt} {vdd} {tt+(1-at)*dt} 0)
cload out 0 {load}
xcell clk data VGND VNB VPB VPWR out sky130_fd_sc_hd__dfxtp_1
.control
set numdgt=15
set num_threads=1
* point 0: data slew 1.0000000000000001e-11 s, clock slew 1.0000000000000001e-11 s
* Runs the longest separation (the reference), then the shortest (must fail), then bisects.
alterparam rc = 1.6666666666666667e-11
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam high = 1.0400972000000001e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 2.8234472000000001e-9
alterparam tbm = 2.8317805333333336e-9
alterparam te = 1.4734305333333334e-9
alterparam de = 1.6666666666666667e-11
alterparam dt = 1.6666666666666667e-11
alterparam at = 5.0000000000000000e-1
let lo = -20667
let hi = 20667
let phase = 0
let ref = -1
let runs = 0
let done = 0
while runs < 40
  if phase = 0
    let k = hi
  else
    if phase = 1
      let k = lo
    else
      let width = (hi - lo) * 5.0000000000000002e-14
      let near = abs(lo)
      if abs(hi) < near
        let near = abs(hi)
      end
      let bound = 4.9999999999999999e-13
      if near * 5.0000000000000002e-14 * 1.0000000000000000e-2 > bound
        let bound = near * 5.0000000000000002e-14 * 1.0000000000000000e-2
      end
      if width <= bound
        let done = 1
        break
      end
      let k = floor((lo + hi) / 2)
    end
  end
  alterparam k = $&k
  reset
  tran 2.2003239999999999e-12 3.8802110666666671e-9 0 2.2003239999999999e-12
  let qend = v(out)[length(v(out)) - 1]
  let right = 0
  let delay = -1
  if abs(qend - 1.8000000000000000e0) < 1.8000000000000002e-1
    let right = 1
    meas tran crossing when v(out)=9.0000000000000002e-1 cross=LAST td=2.8234472000000001e-9
    let delay = crossing - 2.8317805333333336e-9
  end
  if phase = 0
    let ref = delay
  end
  let pass = 0
  if right = 1
    if delay <= 1.1499999999999999e0 * ref
      let pass = 1
    end
  end
  echo -n "step point=0 k=$&k qend=$&qend pass=$&pass " >> records.txt
  print delay >> records.txt
  if phase = 0
    if pass = 0
      echo "error why=longest_separation_fails point=0" >> records.txt
      break
    end
  end
  if phase = 1
    if pass = 1
      echo "error why=shortest_separation_passes point=0" >> records.txt
      break
    end
  end
  if phase = 2
    if pass = 1
      let hi = k
    else
      let lo = k
    end
  else
    let phase = phase + 1
  end
  let runs = runs + 1
end
if done = 0
  echo "error why=bisection_runs_exhausted point=0" >> records.txt
end
echo -n "found point=0 low=$&lo high=$&hi " >> records.txt
print ref >> records.txt

* point 1: data slew 1.0000000000000001e-11 s, clock slew 5.0000000000000003e-10 s
* Runs the longest separation (the reference), then the shortest (must fail), then bisects.
alterparam rc = 8.3333333333333325e-10
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam high = 1.0400972000000001e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 3.2317638666666669e-9
alterparam tbm = 3.6484305333333336e-9
alterparam te = 1.4734305333333334e-9
alterparam de = 1.6666666666666667e-11
alterparam dt = 1.6666666666666667e-11
alterparam at = 5.0000000000000000e-1
let lo = -37000
let hi = 37000
let phase = 0
let ref = -1
let runs = 0
let done = 0
while runs < 40
  if phase = 0
    let k = hi
  else
    if phase = 1
      let k = lo
    else
      let width = (hi - lo) * 5.0000000000000002e-14
      let near = abs(lo)
      if abs(hi) < near
        let near = abs(hi)
      end
      let bound = 4.9999999999999999e-13
      if near * 5.0000000000000002e-14 * 1.0000000000000000e-2 > bound
        let bound = near * 5.0000000000000002e-14 * 1.0000000000000000e-2
      end
      if width <= bound
        let done = 1
        break
      end
      let k = floor((lo + hi) / 2)
    end
  end
  alterparam k = $&k
  reset
  tran 2.2003239999999999e-12 5.1051944000000000e-9 0 2.2003239999999999e-12
  let qend = v(out)[length(v(out)) - 1]
  let right = 0
  let delay = -1
  if abs(qend - 1.8000000000000000e0) < 1.8000000000000002e-1
    let right = 1
    meas tran crossing when v(out)=9.0000000000000002e-1 cross=LAST td=3.2317638666666669e-9
    let delay = crossing - 3.6484305333333336e-9
  end
  if phase = 0
    let ref = delay
  end
  let pass = 0
  if right = 1
    if delay <= 1.1499999999999999e0 * ref
      let pass = 1
    end
  end
  echo -n "step point=1 k=$&k qend=$&qend pass=$&pass " >> records.txt
  print delay >> records.txt
  if phase = 0
    if pass = 0
      echo "error why=longest_separation_fails point=1" >> records.txt
      break
    end
  end
  if phase = 1
    if pass = 1
      echo "error why=shortest_separation_passes point=1" >> records.txt
      break
    end
  end
  if phase = 2
    if pass = 1
      let hi = k
    else
      let lo = k
    end
  else
    let phase = phase + 1
  end
  let runs = runs + 1
end
if done = 0
  echo "error why=bisection_runs_exhausted point=1" >> records.txt
end
echo -n "found point=1 low=$&lo high=$&hi " >> records.txt
print ref >> records.txt

* point 2: data slew 1.0000000000000001e-11 s, clock slew 1.5000000000000002e-9 s
* Runs the longest separation (the reference), then the shortest (must fail), then bisects.
alterparam rc = 2.5000000000000001e-9
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam high = 1.0400972000000001e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 4.0651305333333328e-9
alterparam tbm = 5.3151305333333333e-9
alterparam te = 1.4734305333333334e-9
alterparam de = 1.6666666666666667e-11
alterparam dt = 1.6666666666666667e-11
alterparam at = 5.0000000000000000e-1
let lo = -70334
let hi = 70334
let phase = 0
let ref = -1
let runs = 0
let done = 0
while runs < 40
  if phase = 0
    let k = hi
  else
    if phase = 1
      let k = lo
    else
      let width = (hi - lo) * 5.0000000000000002e-14
      let near = abs(lo)
      if abs(hi) < near
        let near = abs(hi)
      end
      let bound = 4.9999999999999999e-13
      if near * 5.0000000000000002e-14 * 1.0000000000000000e-2 > bound
        let bound = near * 5.0000000000000002e-14 * 1.0000000000000000e-2
      end
      if width <= bound
        let done = 1
        break
      end
      let k = floor((lo + hi) / 2)
    end
  end
  alterparam k = $&k
  reset
  tran 2.2003239999999999e-12 7.6052277333333330e-9 0 2.2003239999999999e-12
  let qend = v(out)[length(v(out)) - 1]
  let right = 0
  let delay = -1
  if abs(qend - 1.8000000000000000e0) < 1.8000000000000002e-1
    let right = 1
    meas tran crossing when v(out)=9.0000000000000002e-1 cross=LAST td=4.0651305333333328e-9
    let delay = crossing - 5.3151305333333333e-9
  end
  if phase = 0
    let ref = delay
  end
  let pass = 0
  if right = 1
    if delay <= 1.1499999999999999e0 * ref
      let pass = 1
    end
  end
  echo -n "step point=2 k=$&k qend=$&qend pass=$&pass " >> records.txt
  print delay >> records.txt
  if phase = 0
    if pass = 0
      echo "error why=longest_separation_fails point=2" >> records.txt
      break
    end
  end
  if phase = 1
    if pass = 1
      echo "error why=shortest_separation_passes point=2" >> records.txt
      break
    end
  end
  if phase = 2
    if pass = 1
      let hi = k
    else
      let lo = k
    end
  else
    let phase = phase + 1
  end
  let runs = runs + 1
end
if done = 0
  echo "error why=bisection_runs_exhausted point=2" >> records.txt
end
echo -n "found point=2 low=$&lo high=$&hi " >> records.txt
print ref >> records.txt

* point 3: data slew 5.0000000000000003e-10 s, clock slew 1.0000000000000001e-11 s
* Runs the longest separation (the reference), then the shortest (must fail), then bisects.
alterparam rc = 1.6666666666666667e-11
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam high = 1.0400972000000001e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 4.8650972000000004e-9
alterparam tbm = 4.8734305333333338e-9
alterparam te = 1.4734305333333334e-9
alterparam de = 8.3333333333333325e-10
alterparam dt = 8.3333333333333325e-10
alterparam at = 5.0000000000000000e-1
let lo = -37000
let hi = 37000
let phase = 0
let ref = -1
let runs = 0
let done = 0
while runs < 40
  if phase = 0
    let k = hi
  else
    if phase = 1
      let k = lo
    else
      let width = (hi - lo) * 5.0000000000000002e-14
      let near = abs(lo)
      if abs(hi) < near
        let near = abs(hi)
      end
      let bound = 4.9999999999999999e-13
      if near * 5.0000000000000002e-14 * 1.0000000000000000e-2 > bound
        let bound = near * 5.0000000000000002e-14 * 1.0000000000000000e-2
      end
      if width <= bound
        let done = 1
        break
      end
      let k = floor((lo + hi) / 2)
    end
  end
  alterparam k = $&k
  reset
  tran 2.2003239999999999e-12 5.9218610666666673e-9 0 2.2003239999999999e-12
  let qend = v(out)[length(v(out)) - 1]
  let right = 0
  let delay = -1
  if abs(qend - 1.8000000000000000e0) < 1.8000000000000002e-1
    let right = 1
    meas tran crossing when v(out)=9.0000000000000002e-1 cross=LAST td=4.8650972000000004e-9
    let delay = crossing - 4.8734305333333338e-9
  end
  if phase = 0
    let ref = delay
  end
  let pass = 0
  if right = 1
    if delay <= 1.1499999999999999e0 * ref
      let pass = 1
    end
  end
  echo -n "step point=3 k=$&k qend=$&qend pass=$&pass " >> records.txt
  print delay >> records.txt
  if phase = 0
    if pass = 0
      echo "error why=longest_separation_fails point=3" >> records.txt
      break
    end
  end
  if phase = 1
    if pass = 1
      echo "error why=shortest_separation_passes point=3" >> records.txt
      break
    end
  end
  if phase = 2
    if pass = 1
      let hi = k
    else
      let lo = k
    end
  else
    let phase = phase + 1
  end
  let runs = runs + 1
end
if done = 0
  echo "error why=bisection_runs_exhausted point=3" >> records.txt
end
echo -n "found point=3 low=$&lo high=$&hi " >> records.txt
print ref >> records.txt

* point 4: data slew 5.0000000000000003e-10 s, clock slew 5.0000000000000003e-10 s
* Runs the longest separation (the reference), then the shortest (must fail), then bisects.
alterparam rc = 8.3333333333333325e-10
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam high = 1.0400972000000001e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 5.2734638666666670e-9
alterparam tbm = 5.6901305333333333e-9
alterparam te = 1.4734305333333334e-9
alterparam de = 8.3333333333333325e-10
alterparam dt = 8.3333333333333325e-10
alterparam at = 5.0000000000000000e-1
let lo = -53334
let hi = 53334
let phase = 0
let ref = -1
let runs = 0
let done = 0
while runs < 40
  if phase = 0
    let k = hi
  else
    if phase = 1
      let k = lo
    else
      let width = (hi - lo) * 5.0000000000000002e-14
      let near = abs(lo)
      if abs(hi) < near
        let near = abs(hi)
      end
      let bound = 4.9999999999999999e-13
      if near * 5.0000000000000002e-14 * 1.0000000000000000e-2 > bound
        let bound = near * 5.0000000000000002e-14 * 1.0000000000000000e-2
      end
      if width <= bound
        let done = 1
        break
      end
      let k = floor((lo + hi) / 2)
    end
  end
  alterparam k = $&k
  reset
  tran 2.2003239999999999e-12 7.1468944000000005e-9 0 2.2003239999999999e-12
  let qend = v(out)[length(v(out)) - 1]
  let right = 0
  let delay = -1
  if abs(qend - 1.8000000000000000e0) < 1.8000000000000002e-1
    let right = 1
    meas tran crossing when v(out)=9.0000000000000002e-1 cross=LAST td=5.2734638666666670e-9
    let delay = crossing - 5.6901305333333333e-9
  end
  if phase = 0
    let ref = delay
  end
  let pass = 0
  if right = 1
    if delay <= 1.1499999999999999e0 * ref
      let pass = 1
    end
  end
  echo -n "step point=4 k=$&k qend=$&qend pass=$&pass " >> records.txt
  print delay >> records.txt
  if phase = 0
    if pass = 0
      echo "error why=longest_separation_fails point=4" >> records.txt
      break
    end
  end
  if phase = 1
    if pass = 1
      echo "error why=shortest_separation_passes point=4" >> records.txt
      break
    end
  end
  if phase = 2
    if pass = 1
      let hi = k
    else
      let lo = k
    end
  else
    let phase = phase + 1
  end
  let runs = runs + 1
end
if done = 0
  echo "error why=bisection_runs_exhausted point=4" >> records.txt
end
echo -n "found point=4 low=$&lo high=$&hi " >> records.txt
print ref >> records.txt

* point 5: data slew 5.0000000000000003e-10 s, clock slew 1.5000000000000002e-9 s
* Runs the longest separation (the reference), then the shortest (must fail), then bisects.
alterparam rc = 2.5000000000000001e-9
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam high = 1.0400972000000001e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 6.1067805333333331e-9
alterparam tbm = 7.3567805333333327e-9
alterparam te = 1.4734305333333334e-9
alterparam de = 8.3333333333333325e-10
alterparam dt = 8.3333333333333325e-10
alterparam at = 5.0000000000000000e-1
let lo = -86667
let hi = 86667
let phase = 0
let ref = -1
let runs = 0
let done = 0
while runs < 40
  if phase = 0
    let k = hi
  else
    if phase = 1
      let k = lo
    else
      let width = (hi - lo) * 5.0000000000000002e-14
      let near = abs(lo)
      if abs(hi) < near
        let near = abs(hi)
      end
      let bound = 4.9999999999999999e-13
      if near * 5.0000000000000002e-14 * 1.0000000000000000e-2 > bound
        let bound = near * 5.0000000000000002e-14 * 1.0000000000000000e-2
      end
      if width <= bound
        let done = 1
        break
      end
      let k = floor((lo + hi) / 2)
    end
  end
  alterparam k = $&k
  reset
  tran 2.2003239999999999e-12 9.6468777333333333e-9 0 2.2003239999999999e-12
  let qend = v(out)[length(v(out)) - 1]
  let right = 0
  let delay = -1
  if abs(qend - 1.8000000000000000e0) < 1.8000000000000002e-1
    let right = 1
    meas tran crossing when v(out)=9.0000000000000002e-1 cross=LAST td=6.1067805333333331e-9
    let delay = crossing - 7.3567805333333327e-9
  end
  if phase = 0
    let ref = delay
  end
  let pass = 0
  if right = 1
    if delay <= 1.1499999999999999e0 * ref
      let pass = 1
    end
  end
  echo -n "step point=5 k=$&k qend=$&qend pass=$&pass " >> records.txt
  print delay >> records.txt
  if phase = 0
    if pass = 0
      echo "error why=longest_separation_fails point=5" >> records.txt
      break
    end
  end
  if phase = 1
    if pass = 1
      echo "error why=shortest_separation_passes point=5" >> records.txt
      break
    end
  end
  if phase = 2
    if pass = 1
      let hi = k
    else
      let lo = k
    end
  else
    let phase = phase + 1
  end
  let runs = runs + 1
end
if done = 0
  echo "error why=bisection_runs_exhausted point=5" >> records.txt
end
echo -n "found point=5 low=$&lo high=$&hi " >> records.txt
print ref >> records.txt

* point 6: data slew 1.5000000000000002e-9 s, clock slew 1.0000000000000001e-11 s
* Runs the longest separation (the reference), then the shortest (must fail), then bisects.
alterparam rc = 1.6666666666666667e-11
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam high = 1.0400972000000001e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 9.0317971999999993e-9
alterparam tbm = 9.0401305333333327e-9
alterparam te = 1.4734305333333334e-9
alterparam de = 2.5000000000000001e-9
alterparam dt = 2.5000000000000001e-9
alterparam at = 5.0000000000000000e-1
let lo = -70334
let hi = 70334
let phase = 0
let ref = -1
let runs = 0
let done = 0
while runs < 40
  if phase = 0
    let k = hi
  else
    if phase = 1
      let k = lo
    else
      let width = (hi - lo) * 5.0000000000000002e-14
      let near = abs(lo)
      if abs(hi) < near
        let near = abs(hi)
      end
      let bound = 4.9999999999999999e-13
      if near * 5.0000000000000002e-14 * 1.0000000000000000e-2 > bound
        let bound = near * 5.0000000000000002e-14 * 1.0000000000000000e-2
      end
      if width <= bound
        let done = 1
        break
      end
      let k = floor((lo + hi) / 2)
    end
  end
  alterparam k = $&k
  reset
  tran 2.2003239999999999e-12 1.0088561066666665e-8 0 2.2003239999999999e-12
  let qend = v(out)[length(v(out)) - 1]
  let right = 0
  let delay = -1
  if abs(qend - 1.8000000000000000e0) < 1.8000000000000002e-1
    let right = 1
    meas tran crossing when v(out)=9.0000000000000002e-1 cross=LAST td=9.0317971999999993e-9
    let delay = crossing - 9.0401305333333327e-9
  end
  if phase = 0
    let ref = delay
  end
  let pass = 0
  if right = 1
    if delay <= 1.1499999999999999e0 * ref
      let pass = 1
    end
  end
  echo -n "step point=6 k=$&k qend=$&qend pass=$&pass " >> records.txt
  print delay >> records.txt
  if phase = 0
    if pass = 0
      echo "error why=longest_separation_fails point=6" >> records.txt
      break
    end
  end
  if phase = 1
    if pass = 1
      echo "error why=shortest_separation_passes point=6" >> records.txt
      break
    end
  end
  if phase = 2
    if pass = 1
      let hi = k
    else
      let lo = k
    end
  else
    let phase = phase + 1
  end
  let runs = runs + 1
end
if done = 0
  echo "error why=bisection_runs_exhausted point=6" >> records.txt
end
echo -n "found point=6 low=$&lo high=$&hi " >> records.txt
print ref >> records.txt

* point 7: data slew 1.5000000000000002e-9 s, clock slew 5.0000000000000003e-10 s
* Runs the longest separation (the reference), then the shortest (must fail), then bisects.
alterparam rc = 8.3333333333333325e-10
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam high = 1.0400972000000001e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 9.4401138666666649e-9
alterparam tbm = 9.8567805333333319e-9
alterparam te = 1.4734305333333334e-9
alterparam de = 2.5000000000000001e-9
alterparam dt = 2.5000000000000001e-9
alterparam at = 5.0000000000000000e-1
let lo = -86667
let hi = 86667
let phase = 0
let ref = -1
let runs = 0
let done = 0
while runs < 40
  if phase = 0
    let k = hi
  else
    if phase = 1
      let k = lo
    else
      let width = (hi - lo) * 5.0000000000000002e-14
      let near = abs(lo)
      if abs(hi) < near
        let near = abs(hi)
      end
      let bound = 4.9999999999999999e-13
      if near * 5.0000000000000002e-14 * 1.0000000000000000e-2 > bound
        let bound = near * 5.0000000000000002e-14 * 1.0000000000000000e-2
      end
      if width <= bound
        let done = 1
        break
      end
      let k = floor((lo + hi) / 2)
    end
  end
  alterparam k = $&k
  reset
  tran 2.2003239999999999e-12 1.1313544399999998e-8 0 2.2003239999999999e-12
  let qend = v(out)[length(v(out)) - 1]
  let right = 0
  let delay = -1
  if abs(qend - 1.8000000000000000e0) < 1.8000000000000002e-1
    let right = 1
    meas tran crossing when v(out)=9.0000000000000002e-1 cross=LAST td=9.4401138666666649e-9
    let delay = crossing - 9.8567805333333319e-9
  end
  if phase = 0
    let ref = delay
  end
  let pass = 0
  if right = 1
    if delay <= 1.1499999999999999e0 * ref
      let pass = 1
    end
  end
  echo -n "step point=7 k=$&k qend=$&qend pass=$&pass " >> records.txt
  print delay >> records.txt
  if phase = 0
    if pass = 0
      echo "error why=longest_separation_fails point=7" >> records.txt
      break
    end
  end
  if phase = 1
    if pass = 1
      echo "error why=shortest_separation_passes point=7" >> records.txt
      break
    end
  end
  if phase = 2
    if pass = 1
      let hi = k
    else
      let lo = k
    end
  else
    let phase = phase + 1
  end
  let runs = runs + 1
end
if done = 0
  echo "error why=bisection_runs_exhausted point=7" >> records.txt
end
echo -n "found point=7 low=$&lo high=$&hi " >> records.txt
print ref >> records.txt

* point 8: data slew 1.5000000000000002e-9 s, clock slew 1.5000000000000002e-9 s
* Runs the longest separation (the reference), then the shortest (must fail), then bisects.
alterparam rc = 2.5000000000000001e-9
alterparam ra = 1.6666666666666667e-11
alterparam ff = 1.6666666666666667e-11
alterparam high = 1.0400972000000001e-9
alterparam ta = 1.0000000000000000e-10
alterparam tb = 1.0273430533333334e-8
alterparam tbm = 1.1523430533333334e-8
alterparam te = 1.4734305333333334e-9
alterparam de = 2.5000000000000001e-9
alterparam dt = 2.5000000000000001e-9
alterparam at = 5.0000000000000000e-1
let lo = -120000
let hi = 120000
let phase = 0
let ref = -1
let runs = 0
let done = 0
while runs < 40
  if phase = 0
    let k = hi
  else
    if phase = 1
      let k = lo
    else
      let width = (hi - lo) * 5.0000000000000002e-14
      let near = abs(lo)
      if abs(hi) < near
        let near = abs(hi)
      end
      let bound = 4.9999999999999999e-13
      if near * 5.0000000000000002e-14 * 1.0000000000000000e-2 > bound
        let bound = near * 5.0000000000000002e-14 * 1.0000000000000000e-2
      end
      if width <= bound
        let done = 1
        break
      end
      let k = floor((lo + hi) / 2)
    end
  end
  alterparam k = $&k
  reset
  tran 2.2003239999999999e-12 1.3813527733333334e-8 0 2.2003239999999999e-12
  let qend = v(out)[length(v(out)) - 1]
  let right = 0
  let delay = -1
  if abs(qend - 1.8000000000000000e0) < 1.8000000000000002e-1
    let right = 1
    meas tran crossing when v(out)=9.0000000000000002e-1 cross=LAST td=1.0273430533333334e-8
    let delay = crossing - 1.1523430533333334e-8
  end
  if phase = 0
    let ref = delay
  end
  let pass = 0
  if right = 1
    if delay <= 1.1499999999999999e0 * ref
      let pass = 1
    end
  end
  echo -n "step point=8 k=$&k qend=$&qend pass=$&pass " >> records.txt
  print delay >> records.txt
  if phase = 0
    if pass = 0
      echo "error why=longest_separation_fails point=8" >> records.txt
      break
    end
  end
  if phase = 1
    if pass = 1
      echo "error why=shortest_separation_passes point=8" >> records.txt
      break
    end
  end
  if phase = 2
    if pass = 1
      let hi = k
    else
      let lo = k
    end
  else
    let phase = phase + 1
  end
  let runs = runs + 1
end
if done = 0
  echo "error why=bisection_runs_exhausted point=8" >> records.txt
end
echo -n "found point=8 low=$&lo high=$&hi " >> records.txt
print ref >> records.txt

echo end >> records.txt
.endc
.end
