{{about}}
let s = {{s}}
let level = {{level}}
alterparam s = $&s
alterparam t_on = 0
alterparam t_first = {{t_first}}
alterparam t_fall = {{t_fall}}
alterparam t_edge = {{t_never}}
alterparam u = {{t_never}}
{{cleared}}
reset
let rt = reltols[level]
let at = abstols[level]
let vt = vntols[level]
let gm = gmins[level]
option reltol=$&rt abstol=$&at vntol=$&vt gmin=$&gm
* uic: an unset flop's operating point is its metastable state
tran $&t_step {{t_preamble}} 0 $&t_step uic
let const.t_end = time[length(time) - 1]
{{taken}}
setplot const
if t_end < {{t_preamble}} * (1 - 1e-9)
  echo "error why=preamble_ended_early t_end=$&t_end" >> records.txt
end
{{kept}}
let state_known[s] = 1
destroy all
