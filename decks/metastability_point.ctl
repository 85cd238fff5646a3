* simulate the offset u of edge s at accuracy level 'level'; the caller has echoed the record's head
if state_known[s] = 0
  echo "error why=no_recorded_state s=$&s" >> records.txt
end
let j = 0
while j < state_count
  let x = state_fall[j]
  if s = 1
    let x = state_rise[j]
  end
  alterparam ic$&j = $&x
  let j = j + 1
end
alterparam s = $&s
alterparam u = $&u
reset
let rt = reltols[level]
let at = abstols[level]
let vt = vntols[level]
let gm = gmins[level]
option reltol=$&rt abstol=$&at vntol=$&vt gmin=$&gm
* no uic: the operating point holds the recorded nets and solves the devices' internal nodes
tran $&t_step $&t_stop 0 $&t_step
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
  let const.completion = tq
  * a glitch leaves the final band without reaching half the supply: it has no clock-to-Q, and
  * a meas with no crossing is an error
  let crossed = 0
  if const.fin = 1
    let crossed = vecmin(v(q) + const.vdd * (time le const.t_edge)) lt const.half
  end
  if const.fin = 0
    let crossed = vecmax(v(q) - const.vdd * (time le const.t_edge)) gt const.half
  end
  if crossed > 0.5
    meas tran t50 when v(q)=$&const.half cross=LAST from=$&const.t_edge
    let const.delay = t50 - const.t_edge
  end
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
