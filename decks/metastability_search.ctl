let passes = {{passes}}
let first_count = {{first_count}}
let next_count = {{next_count}}
let first_window = {{first_window}}
let normal_u = {{normal_u}}
let level_cap = {{level_cap}}
* the watch after the edge is sized from the first passes' tau, after pass watch_pass
let watch_pass = {{watch_pass}}
let watch_taus = {{watch_taus}}
let rdeep = vector(8) * 0
let normals = vector(2) * 0
* two entries always: a one-value compose makes a scalar that cannot be indexed
compose edges values {{edges}}
let edge_count = {{edge_count}}

{{normals}}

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
{{point}}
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
      * never shorter than the corner's watch: a first tau far below the fitted one (0.37 to
      * 0.48 of it on sg13g2_dfrbp_1) would censor the deep passes
      if t_stop < first_stop
        let t_stop = first_stop
      end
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
