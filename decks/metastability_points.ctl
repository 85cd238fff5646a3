* given offsets, each placed as the search placed it: edge, pass, level, corrections c0..c7, u
* and the end of its pass's transient
let count = {{count}}
* element by element: compose would read "1e-11 -2e-11" as one difference
{{vectors}}
let i = 0
while i < count
  let s = p_s[i]
  let k = p_pass[i]
  let level = p_level[i]
  let u = p_u[i]
  let t_stop = p_stop[i]
  let j = 0
  while j < 8
    let cj = p_c[j * count + i]
    alterparam c$&j = $&cj
    let j = j + 1
  end
  echo -n "pass kind={{kind}} " >> records.txt
  if s = 1
    echo -n "edge=rise " >> records.txt
  else
    echo -n "edge=fall " >> records.txt
  end
  echo -n "index=$&k level=$&level count=1 window=0" >> records.txt
  let j = 0
  while j < 8
    let cj = p_c[j * count + i]
    echo -n " c$&j=$&cj" >> records.txt
    let j = j + 1
  end
  echo "" >> records.txt
  if s = 1
    echo -n "watch edge=rise " >> records.txt
  else
    echo -n "watch edge=fall " >> records.txt
  end
  print t_stop >> records.txt
  if s = 1
    echo -n "point kind={{kind}} edge=rise " >> records.txt
  else
    echo -n "point kind={{kind}} edge=fall " >> records.txt
  end
  echo -n "pass=$&k level=$&level index=$&i " >> records.txt
{{point}}
  let i = i + 1
end
