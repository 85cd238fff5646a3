* normal points of a latch: data far ahead of the closing edge would pass the open latch, so the
* normal completion of each final value is the closing edge less the setup time the setup tables
* give at the bench's slews, plus the completion delay from the data's 50 percent crossing,
* measured with the gate held open (the condition of the data-to-output table)
* setup times by s: data falling, data rising
let setups = vector(2)
let setups[0] = {{setup_fall}}
let setups[1] = {{setup_rise}}
let e = 0
while e < 2
  let s = 1 - e
  let u = normal_u
  let level = level_cap
  let t_switch = {{t_data}} + u
  * the gate stays open, and the output is watched from the data's 50 percent crossing
  alterparam t_fall = {{t_never}}
  let t_edge = t_switch
  if s = 1
    echo -n "normal_open edge=rise level=$&level " >> records.txt
  else
    echo -n "normal_open edge=fall level=$&level " >> records.txt
  end
{{point}}
  alterparam t_fall = {{t_edge}}
  let t_edge = {{t_edge}}
  if delay < 0
    echo "error why=normal_point_without_transition" >> records.txt
  end
  if s = 1
    echo -n "normal_delay edge=rise " >> records.txt
  else
    echo -n "normal_delay edge=fall " >> records.txt
  end
  print delay >> records.txt
  let normals[e] = t_edge - setups[s] + completion - t_switch
  let e = e + 1
end
