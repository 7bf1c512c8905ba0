#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# pair_mismatch.tcl   threshold mismatch of the comparator pairs, SKY130
# ---------------------------------------------------------------------------

# Runs 40 operating points of the kit's mismatch library with fixed seeds,
# each holding the input pair and the latch NMOS pair at their schematic
# sizes, and prints the standard deviation of each pair's threshold
# difference with the Pelgrom coefficient it implies. SKY130 only, since
# its combined library carries the mismatch section tt_mm.

lappend auto_path [file dirname [file dirname [file dirname [file normalize [info script]]]]]
package require shoal

set samples  40
set root     $::shoal::home
set kit      [shoal::kit::load sky130]
set values   [shoal::params::read sky130]
set work     [file join $root build hand sky130 mismatch]
set models   [string map {{{process}} tt_mm} [dict get $kit models]]
set nmos     [dict get $kit nmos]
file mkdir $work

# One thread a ngspice run
set env(OMP_NUM_THREADS) 1

set pairs {
    input  cmp_pair_w cmp_pair_l
    latch  cmp_latn_w cmp_latn_l
}

# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set decks {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    set deck "* pair mismatch, seed $seed\n.option seed=$seed\n$models\n"
    append deck "VD drain 0 1.8\nVG gate 0 0.9\n"
    set lets ""
    foreach {name width length} $pairs {
        set w [shoal::params::lookup $values $width]
        set l [shoal::params::lookup $values $length]
        foreach side {a b} {
            append deck "X${name}_$side drain gate 0 0 $nmos w=$w l=$l\n"
        }
        set device "m.x${name}_%s.m$nmos"
        append lets "let d_$name = @[format $device a]\[vth\] - @[format $device b]\[vth\]\n"
        append lets "print d_$name\n"
    }
    append deck ".control\nset num_threads=1\nop\n$lets.endc\n.end\n"
    set path [file join $work seed_$seed.sp]
    write_text $path $deck
    lappend decks $path
}

# The kit's spinit beside the decks, as every SKY130 run takes it
file copy -force [dict get $kit spiceinit] [file join $work .spiceinit]

# Four ngspice runs at a time, one thread each
exec sh -c "cd [list $work] && ls seed_*.sp | xargs -P 4 -I{} sh -c 'ngspice -b {} > {}.log 2>&1'"

# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

puts "| Pair | W (um) | L (um) | samples | sigma dVt (mV) | A_VT (mV um) |"
puts "|---|---|---|---|---|---|"
foreach {name width length} $pairs {
    set sum 0.0
    foreach path $decks {
        set channel [open $path.log r]
        set text [read $channel]
        close $channel
        if {![regexp "d_$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
            puts stderr "pair_mismatch: $path printed no d_$name"
            exit 1
        }
        set sum [expr {$sum + $value * $value}]
    }
    set w     [shoal::params::lookup $values $width]
    set l     [shoal::params::lookup $values $length]
    set sigma [expr {sqrt($sum / $samples)}]
    puts [format "| %s | %s | %s | %d | %.2f | %.2f |" $name $w $l $samples \
        [expr {$sigma * 1e3}] [expr {$sigma * 1e3 * sqrt($w * $l)}]]
}
