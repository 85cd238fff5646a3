# Map a synchronizer design onto one written library with the cell under test and the kit's
# inverter alone. Run as `yosys -c sta/map.tcl` with these set in the environment:
#   LIBERTY   the written library
#   CELL      the flip-flop or latch under test
#   INVERTER  the kit's inverter
#   DESIGN    the Verilog design, top module TOP
#   TOP       the design's top module
#   NETLIST   the mapped Verilog netlist to write

foreach name {LIBERTY CELL INVERTER DESIGN TOP NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "sta/map.tcl: $name is not set"
    }
}
set liberty $::env(LIBERTY)
set cell $::env(CELL)
set inverter $::env(INVERTER)
set netlist $::env(NETLIST)
set listing "$netlist.cells"

proc cells_of {liberty} {
    set handle [open $liberty]
    set text [read $handle]
    close $handle
    set names {}
    foreach {whole name} [regexp -all -inline {\mcell\s*\(\s*"?([^"\s)]+)"?\s*\)} $text] {
        lappend names $name
    }
    return $names
}

# Yosys's `select -list`, through a file: a failed `select -assert` would end the script.
proc selected {pattern listing} {
    yosys tee -q -o $listing select -list {*}$pattern
    set handle [open $listing]
    set text [string trim [read $handle]]
    close $handle
    if {$text eq ""} {
        return {}
    }
    set lines [split $text "\n"]
    foreach line $lines {
        if {[string match "Warning:*" $line]} {
            error "sta/map.tcl: select $pattern: $line"
        }
    }
    return $lines
}

proc dont_use {cells keep} {
    set options {}
    foreach name $cells {
        if {$name ne $keep} {
            lappend options -dont_use $name
        }
    }
    return $options
}

set cells [cells_of $liberty]
if {[lsearch -exact $cells $cell] < 0} {
    error "sta/map.tcl: the library $liberty holds no cell $cell (it holds: [join $cells {, }])"
}

yosys read_verilog $::env(DESIGN)
yosys hierarchy -check -top $::env(TOP)
yosys proc
yosys opt
yosys techmap
yosys opt
yosys dfflibmap -liberty $liberty {*}[dont_use $cells $cell]

# Map the inverters dfflibmap placed beside the flip-flops by a rule of their own: abc refuses a
# library whose only combinational cell is the inverter ("only 1 cell classes").
yosys read_liberty -lib $liberty
set logic [selected {t:$_*} $listing]
if {[llength $logic] > 0} {
    if {[lsearch -exact $cells $inverter] < 0} {
        error "sta/map.tcl: the design needs an inverter and the library $liberty holds no $inverter"
    }
    set others [selected {t:$_* t:$_NOT_ %d} $listing]
    if {[llength $others] > 0} {
        error "sta/map.tcl: the design needs logic other than an inverter: [join $others {, }]"
    }
    set inputs [selected [list =$inverter/i:*] $listing]
    set outputs [selected [list =$inverter/o:*] $listing]
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        error "sta/map.tcl: $inverter has ports [concat $inputs $outputs], not one input and one output"
    }
    set input [lindex [split [lindex $inputs 0] /] end]
    set output [lindex [split [lindex $outputs 0] /] end]
    set rule "$netlist.inverter.v"
    set handle [open $rule w]
    puts $handle "module \\\$_NOT_ (A, Y);"
    puts $handle "  input A;"
    puts $handle "  output Y;"
    puts $handle "  \\$inverter _TECHMAP_REPLACE_ (.${input}(A), .${output}(Y));"
    puts $handle "endmodule"
    close $handle
    yosys techmap -map $rule
}
yosys opt_clean

set unmapped [selected {t:$*} $listing]
if {[llength $unmapped] > 0} {
    error "sta/map.tcl: cells of Yosys's own remain unmapped: [join $unmapped {, }]"
}
set foreign [selected [list t:* t:$cell %d t:$inverter %d] $listing]
if {[llength $foreign] > 0} {
    error "sta/map.tcl: cells other than $cell and $inverter were placed: [join $foreign {, }]"
}
if {[llength [selected [list t:$cell] $listing]] == 0} {
    error "sta/map.tcl: no $cell was placed"
}

# Name each instance after the wire of the design that it drives, so reports and decks can name
# it. Not `rename -wire`: it looks at a cell's first output only, which on a cell with Q and Q_N
# can be the unused one on a wire of Yosys's own, and then leaves the instance unnamed.
proc name_after_wires {top type suffix listing} {
    set prefix "$top/"
    foreach wire [selected {w:*} $listing] {
        set wire [string range $wire [string length $prefix] end]
        if {[string index $wire 0] eq "\$"} {
            continue
        }
        set drivers [selected [list w:$wire %ci1 t:$type %i] $listing]
        if {[llength $drivers] > 1} {
            error "sta/map.tcl: wire $wire has [llength $drivers] drivers: [join $drivers {, }]"
        }
        if {[llength $drivers] == 0} {
            continue
        }
        set driver [string range [lindex $drivers 0] [string length $prefix] end]
        if {[string index $driver 0] ne "\$"} {
            continue
        }
        yosys cd $top
        yosys rename $driver "${wire}${suffix}"
        yosys cd
    }
}
name_after_wires $::env(TOP) $cell _reg $listing
name_after_wires $::env(TOP) $inverter _inv $listing
yosys stat
yosys write_verilog -noattr $netlist
file delete $listing
