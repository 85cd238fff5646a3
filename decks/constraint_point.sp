* point {{point}}: data slew {{data_slew}} s, clock slew {{clock_slew}} s
* Runs the longest separation (the reference), then the shortest (must fail), then bisects.
{{alter}}
let lo = {{k_low}}
let hi = {{k_high}}
let phase = 0
let {{reference}} = -1
let runs = 0
let done = 0
while runs < {{max_runs}}
  if phase = 0
    let k = hi
  else
    if phase = 1
      let k = lo
    else
      let width = (hi - lo) * {{quantum}}
      let near = abs(lo)
      if abs(hi) < near
        let near = abs(hi)
      end
      let bound = {{stop_absolute}}
      if near * {{quantum}} * {{stop_relative}} > bound
        let bound = near * {{quantum}} * {{stop_relative}}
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
  tran {{tstep}} {{tstop}} 0 {{tmax}}
  let qend = v(out)[length(v(out)) - 1]
  let right = 0
  let {{measured}} = -1
  if abs(qend - {{final_output}}) < {{band}}
    let right = 1
    {{judge}}
  end
  if phase = 0
    let {{reference}} = {{measured}}
  end
  let pass = 0
  if right = 1
    if {{passes}}
      let pass = 1
    end
  end
  echo -n "step point={{point}} k=$&k qend=$&qend pass=$&pass " >> records.txt
  print {{measured}} >> records.txt
  if phase = 0
    if pass = 0
      echo "error why=longest_separation_fails point={{point}}" >> records.txt
      break
    end
  end
  if phase = 1
    if pass = 1
      echo "error why=shortest_separation_passes point={{point}}" >> records.txt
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
  echo "error why=bisection_runs_exhausted point={{point}}" >> records.txt
end
echo -n "found point={{point}} low=$&lo high=$&hi " >> records.txt
print {{reference}} >> records.txt
