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
{{point}}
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
