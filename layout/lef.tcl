# LEF abstract of a drawn block
# Run by make layout: CELL names the block, GDS and LEF its files.
set cell $::env(CELL)
gds read $::env(GDS)
load $cell
select top cell

# Ports from the labels, with their direction and use
port makeall
set classes {in input ibias input dcc_en input out output outref output vdd inout vss inout}
foreach {name class} $classes {
    if {![catch {port $name index}]} {
        port $name class $class
    }
}
foreach {name use} {vdd power vss ground} {
    if {![catch {port $name index}]} {
        port $name use $use
    }
}

# Everything but the pins as obstruction
lef write $::env(LEF) -hide
quit -noprompt
