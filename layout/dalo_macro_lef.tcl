# LEF abstract of the drawn macro, written by Magic from build/layout/dalo_macro.gds
crashbackups stop
drc off
gds read build/layout/dalo_macro.gds
load dalo_macro
select top cell
expand
property LEFclass BLOCK

# name, class, use
set pins {
    vdd inout power
    vss inout ground
    lp inout analog
    ln inout analog
    vtune input analog
    iref inout analog
    vpeak output analog
    bank0 input signal
    bank1 input signal
    bank2 input signal
    div output signal
}
set order 1
foreach {name class use} $pins {
    select clear
    findlabel $name
    port make $order
    port class $class
    port use $use
    incr order
}

lef write build/layout/dalo_macro.lef -hide
quit -noprompt
