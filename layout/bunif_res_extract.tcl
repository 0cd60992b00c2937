# Bunif resonator core extraction

# Read and write in LAYOUT_DIR when make gives one, as the layout script does
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]

# Remove the last netlist first, because Magic exits with status 0 even after an error in this script
file delete -force $out/bunif_res.spice
crashbackups stop
drc off

# Read the written GDS, which holds the EXTBlock that rppd needs
gds read $out/bunif_res.gds
cellname rename bunif_res bunif_res_drawn
load bunif_res_drawn
select top cell

# Keep the schematic's ports and make the other labels plain net names
# Magic reads every label of the GDS as a port, the inner nets' labels too.
set schematic [open spice/bunif_res.spice]
regexp -line {^\.subckt bunif_res (.*)$} [read $schematic] -> ports
close $schematic
set inner {}
for {set index [port first]} {$index > 0} {set index [port $index next]} {
    set name [port $index name]
    if {$name ni $ports} { lappend inner $name }
}
foreach name $inner {
    port $name remove
}
puts "[llength $inner] inner nets keep their labels"

# Flatten before extracting
# Extracted through the hierarchy, a merged device takes the junction area of its whole net
# (xm8 came out with ad = 294 um2 and pd = 1.47 mm at M=34), so the cell is flattened first.
expand
flatten bunif_res
load bunif_res

# Extract capacitance only and merge parallel devices
extract path $out
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge aggressive
ext2spice -p $out -o $out/bunif_res_magic.spice

# Mark every MOS as extracted
# The kit's MOS models add estimated overlap and fringe capacitance unless pre_layout=0 is given,
# which would count the extracted wiring twice (the op-amp's GBW fell by 6.5% without it).
set file [open $out/bunif_res_magic.spice]
set text [read $file]
close $file
set count [regsub -all -line {^(X\S+ .* sg13_lv_[np]mos .*)$} $text {\1 pre_layout=0} text]
if {$count == 0} { error "no MOS found in $out/bunif_res_magic.spice" }

# Tie nets that only capacitors touch to vss through 1 Pohm
# Magic leaves one such net at every rppd segment, and with no DC path the operating point is singular.
set joined [string map [list "\n+" " "] $text]
set wired {}
set coupled {}
foreach line [split $joined \n] {
    switch -regexp -- $line {
        {^\.subckt } { foreach net [lrange $line 2 end] { dict set wired $net 1 } }
        {^X} {
            set nets [lsearch -all -inline -not [lrange $line 1 end] *=*]
            foreach net [lrange $nets 0 end-1] { dict set wired $net 1 }
        }
        {^C} { foreach net [lrange $line 1 2] { dict set coupled $net 1 } }
    }
}
set ties {}
foreach net [lsort [dict keys $coupled]] {
    if {![dict exists $wired $net]} {
        lappend ties "Rfloat[llength $ties] $net vss 1e15"
    }
}
regsub -line {^\.ends.*$} $text "[join $ties \n]\n&" text

# Write the capacitors in one order, each with its terminals sorted
# Magic lists the same capacitors in another order and with other numbers on
# every run. The order changes the solver's rounding, which the one-bit loops
# turned into other bitstreams and other solver stops from run to run.
set kept {}
set caps {}
set first -1
foreach line [split $text \n] {
    if {[regexp {^C\S* (\S+) (\S+) (\S+)(.*)$} $line -> a b value tail]} {
        if {$first < 0} { set first [llength $kept] }
        lappend caps [list {*}[lsort [list $a $b]] $value $tail]
    } else {
        lappend kept $line
    }
}
set caps [lsort -index 1 [lsort -index 0 [lsort -index 2 $caps]]]
set lines {}
foreach cap $caps {
    lassign $cap a b value tail
    lappend lines "C[llength $lines] $a $b $value$tail"
}
if {$first >= 0} { set kept [linsert $kept $first {*}$lines] }
set text [join $kept \n]

set file [open $out/bunif_res.spice w]
puts -nonewline $file $text
close $file
puts "wrote $out/bunif_res.spice with $count MOS and [llength $ties] floating nets tied"
quit -noprompt
