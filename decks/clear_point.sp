* point {{point}}: clear slew {{slew}} s, load {{load}} F
{{alter}}
reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{events}}
