# ------------------------------------------------------------------------------
# measure.tcl  Waveform measures of the transistor benches
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval measure {
    # RF period and the settled-rail bound, in seconds and volts per second
    variable period    [expr {1.0 / 13.56e6}]
    variable max_slope 200.0
    variable skip_gap  0.5e-6
}

# ==============================================================================
# Input
# ==============================================================================

# Read a wrdata file written with wr_singlescale and wr_vecnames. Returns a
# dict from lower-case vector name to its list of values, the scale as "time".
proc measure::load {path {required {}}} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "$path holds no waveform"
    }

    set names [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    set names [lreplace $names 0 0 time]
    set width [llength $names]
    set columns [lrepeat $width {}]

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "$path line $number: $width values expected"
        }
        set index 0
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }

    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    foreach name $required {
        if {![dict exists $data [string tolower $name]]} {
            error "$path has no vector $name"
        }
    }
    set previous -Inf
    foreach t [dict get $data time] {
        if {$t < $previous} {
            error "$path: time runs backwards at $t"
        }
        set previous $t
    }
    return $data
}

proc measure::vector {data name} {
    set key [string tolower $name]
    if {![dict exists $data $key]} {
        error "no vector $name"
    }
    return [dict get $data $key]
}

# ==============================================================================
# Windows
# ==============================================================================

# The last whole number of RF periods, at least min_time long, ending at the
# last sample.
proc measure::tail_window {time min_time} {
    variable period
    set stop  [lindex $time end]
    set count [expr {int(ceil($min_time / $period - 1e-9))}]
    set start [expr {$stop - $count * $period}]
    if {$start < [lindex $time 0]} {
        error "run too short for a [format %.3g $min_time] s window"
    }
    return [list $start $stop]
}

# Linear interpolation of y at time t.
proc measure::at {time values t} {
    set n [llength $time]
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        error "time $t outside the waveform"
    }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set y0 [lindex $values $low]
    set y1 [lindex $values $high]
    if {$t1 == $t0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
}

# Samples inside [start, stop] with both ends interpolated, as {times values}.
proc measure::slice {time values start stop} {
    if {$stop <= $start} {
        error "empty window"
    }
    set ts [list $start]
    set ys [list [measure::at $time $values $start]]
    foreach t $time y $values {
        if {$t > $start && $t < $stop} {
            lappend ts $t
            lappend ys $y
        }
    }
    lappend ts $stop
    lappend ys [measure::at $time $values $stop]
    return [list $ts $ys]
}

# ==============================================================================
# Statistics over a window
# ==============================================================================

# Time integral of y, trapezoidal.
proc measure::integral {time values start stop} {
    lassign [measure::slice $time $values $start $stop] ts ys
    set sum 0.0
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set dt [expr {[lindex $ts $i] - [lindex $ts [expr {$i - 1}]]}]
        set sum [expr {$sum + 0.5 * $dt * ([lindex $ys $i] + [lindex $ys [expr {$i - 1}]])}]
    }
    return $sum
}

proc measure::mean {time values start stop} {
    return [expr {[measure::integral $time $values $start $stop] / ($stop - $start)}]
}

proc measure::extremes {time values start stop} {
    lassign [measure::slice $time $values $start $stop] ts ys
    set sorted [lsort -real $ys]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# Least-squares slope of y against time, each sample weighted by its share
# of the window so that dense edges do not dominate.
proc measure::slope {time values start stop} {
    lassign [measure::slice $time $values $start $stop] ts ys
    set n [llength $ts]
    set weights {}
    for {set i 0} {$i < $n} {incr i} {
        set left  [lindex $ts [expr {max($i - 1, 0)}]]
        set right [lindex $ts [expr {min($i + 1, $n - 1)}]]
        lappend weights [expr {0.5 * ($right - $left)}]
    }
    set sw 0.0; set st 0.0; set sy 0.0
    foreach w $weights t $ts y $ys {
        set sw [expr {$sw + $w}]
        set st [expr {$st + $w * $t}]
        set sy [expr {$sy + $w * $y}]
    }
    set tm [expr {$st / $sw}]
    set ym [expr {$sy / $sw}]
    set stt 0.0; set sty 0.0
    foreach w $weights t $ts y $ys {
        set stt [expr {$stt + $w * ($t - $tm) ** 2}]
        set sty [expr {$sty + $w * ($t - $tm) * ($y - $ym)}]
    }
    return [expr {$sty / $stt}]
}

# Product of two vectors sampled on one scale.
proc measure::product {a b} {
    set out {}
    foreach x $a y $b {
        lappend out [expr {$x * $y}]
    }
    return $out
}

proc measure::sum {a b} {
    set out {}
    foreach x $a y $b {
        lappend out [expr {$x + $y}]
    }
    return $out
}

# ==============================================================================
# Pass-gate pulses
# ==============================================================================

# Times at which a pass gate is driven on, that is falls through the given
# level, inside the window.
proc measure::gate_on_times {time gate level start stop} {
    set times {}
    set previous [lindex $gate 0]
    set tp [lindex $time 0]
    foreach t $time g $gate {
        if {$previous >= $level && $g < $level} {
            set crossing [expr {$tp + ($t - $tp) * ($previous - $level) / ($previous - $g)}]
            if {$crossing >= $start && $crossing <= $stop} {
                lappend times $crossing
            }
        }
        set previous $g
        set tp $t
    }
    return $times
}

# Intervals {on off} during which the gate is below the level, clipped to
# the window; an interval still open at the stop is closed there.
proc measure::gate_intervals {time gate level start stop} {
    set intervals {}
    set on ""
    set previous [lindex $gate 0]
    set tp [lindex $time 0]
    foreach t $time g $gate {
        if {$t > $tp} {
            set crossing [expr {$tp + ($t - $tp) * ($previous - $level) / ($previous - $g + 1e-300)}]
            if {$previous >= $level && $g < $level} {
                set on $crossing
            } elseif {$previous < $level && $g >= $level && $on ne ""} {
                if {$crossing > $start && $on < $stop} {
                    lappend intervals [list [expr {max($on, $start)}] [expr {min($crossing, $stop)}]]
                }
                set on ""
            }
        }
        set previous $g
        set tp $t
    }
    if {$on ne "" && $on < $stop} {
        lappend intervals [list [expr {max($on, $start)}] $stop]
    }
    return $intervals
}

# ==============================================================================
# Steady state
# ==============================================================================

# Least-squares slope through a few points of equal weight.
proc measure::fit_slope {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    return [expr {$sxy / $sxx}]
}

# Gate-on times of either gate that follow at least skip_gap with no
# gate-on, between start and stop: the starts of skip-regime bursts.
proc measure::burst_starts {time gates level start stop} {
    variable skip_gap
    set ons {}
    foreach gate $gates {
        lappend ons {*}[measure::gate_on_times $time $gate $level [lindex $time 0] $stop]
    }
    set bursts {}
    set previous ""
    foreach t [lsort -real $ons] {
        if {$previous ne "" && $t - $previous >= $skip_gap && $t >= $start} {
            lappend bursts $t
        }
        set previous $t
    }
    return $bursts
}

# Raise an error unless the rail is flat over the window and the window holds
# at least min_pulses driven gate pulses in all. Returns the window {start
# stop} over which the run's means are to be taken.
#
# In the skip regime the rail is a sawtooth of several us, and a least-squares
# slope over a window that cuts its cycles reads the sawtooth as a drift. The
# number of pulses that one decision admits varies, so neither are the cycles
# alike. There the window is moved back to a burst start, at most reach before
# stop, the drift is the slope of the rail at the burst starts, where each
# decision releases its burst, and the returned window holds whole cycles.
proc measure::require_settled {time rail gates level start stop min_pulses {reach ""}} {
    variable max_slope
    if {$reach eq ""} {
        set reach [expr {2.0 * ($stop - $start)}]
    }
    set earliest [expr {max([lindex $time 0], $stop - $reach)}]
    set bursts [measure::burst_starts $time $gates $level $earliest $stop]

    # first burst of the window
    set first ""
    foreach t $bursts {
        if {$t <= $start || $first eq ""} {
            set first $t
        }
    }
    set cycles {}
    foreach t $bursts {
        if {$first ne "" && $t >= $first} {
            lappend cycles $t
        }
    }

    if {[llength $cycles] >= 2} {
        set count [llength $cycles]
        set levels {}
        foreach t $cycles {
            lappend levels [measure::at $time $rail $t]
        }
        set slope [measure::fit_slope $cycles $levels]
        set window [list $first [lindex $cycles end]]
        set where "over [expr {$count - 1}] skip cycles"
    } else {
        set slope [measure::slope $time $rail $start $stop]
        set window [list $start $stop]
        set where "over the window"
    }
    if {abs($slope) >= $max_slope} {
        error [format "rail unsettled: %.3f mV/us %s" [expr {$slope * 1e-3}] $where]
    }

    set pulses 0
    foreach gate $gates {
        incr pulses [llength [measure::gate_on_times $time $gate $level [lindex $window 0] $stop]]
    }
    if {$pulses < $min_pulses} {
        error "only $pulses gate pulses in the window, $min_pulses needed"
    }
    return $window
}

# Largest forward bias of any p+ diffusion over its n-well in the window, 0
# when none is forward-biased. Each junction is a {diffusion well} pair of
# value lists on the time scale.
proc measure::well_forward {time junctions start stop} {
    set worst 0.0
    foreach junction $junctions {
        lassign $junction diffusion well
        foreach t $time p $diffusion w $well {
            if {$t >= $start && $t <= $stop} {
                set worst [expr {max($worst, $p - $w)}]
            }
        }
    }
    return $worst
}

# Print one figure in the form that the sign-off reads.
proc measure::report {name value {format %.6g}} {
    puts [format "%s = $format" $name $value]
}

# Run a post script body, turning any measure error into a message and a
# non-zero exit with no figure printed.
proc measure::main {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "measure failed: $message"
        exit 1
    }
}

# ==============================================================================
# Checks on the input
# ==============================================================================

# The loader takes nan and inf as numbers, and ngspice writes them when a run
# goes wrong, so every vector is searched for them.
proc measure::require_finite {data} {
    dict for {name values} $data {
        if {[regexp -nocase {nan|inf} $values]} {
            error "vector $name holds a value that is not finite"
        }
    }
}

# ==============================================================================
# Crossings and settling
# ==============================================================================

# Element-wise a - scale * b.
proc measure::difference {a b {scale 1.0}} {
    set out {}
    foreach x $a y $b {
        lappend out [expr {$x - $scale * $y}]
    }
    return $out
}

proc measure::negate {values} {
    set out {}
    foreach x $values {
        lappend out [expr {-$x}]
    }
    return $out
}

# Times inside the window at which the values pass the level in the given
# direction (rise or fall), linearly interpolated.
proc measure::crossings {time values level direction start stop} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set times {}
    set previous [lindex $values 0]
    set tp [lindex $time 0]
    foreach t $time y $values {
        if {$direction eq "rise"} {
            set passed [expr {$previous < $level && $y >= $level}]
        } else {
            set passed [expr {$previous >= $level && $y < $level}]
        }
        if {$passed} {
            set crossing [expr {$tp + ($t - $tp) * double($level - $previous) / ($y - $previous)}]
            if {$crossing >= $start && $crossing <= $stop} {
                lappend times $crossing
            }
        }
        set previous $y
        set tp $t
    }
    return $times
}

# Earliest time at or after start from which the values stay inside
# [low, high] up to the last sample, interpolated at the last exit.
proc measure::settle_time {time values low high start} {
    set last [lindex $values end]
    if {$last < $low || $last > $high} {
        error "the waveform ends outside \[$low, $high\]"
    }
    for {set i [expr {[llength $values] - 2}]} {$i >= 0} {incr i -1} {
        set y [lindex $values $i]
        if {$y < $low || $y > $high} {
            set bound [expr {$y < $low ? $low : $high}]
            set t0 [lindex $time $i]
            set t1 [lindex $time [expr {$i + 1}]]
            set y1 [lindex $values [expr {$i + 1}]]
            set crossing [expr {$t0 + ($t1 - $t0) * double($bound - $y) / ($y1 - $y)}]
            return [expr {max($crossing, $start)}]
        }
        if {[lindex $time $i] <= $start} {
            break
        }
    }
    return [expr {max($start, [lindex $time 0])}]
}

# ==============================================================================
# Half-cycles and charge
# ==============================================================================

# Whole half-cycles of a differential coil voltage inside the window, as
# {start stop sign}, the sign 1 while the first terminal is above the other.
# A half-cycle begins at the last zero crossing before the voltage leaves the
# band around zero, so ringing near zero does not split one.
proc measure::half_cycles {time diff start stop {band 0.1}} {
    set edges {}
    set state 0
    set zero ""
    set previous [lindex $diff 0]
    set tp [lindex $time 0]
    foreach t $time d $diff {
        if {$t > $tp && ($previous < 0) != ($d < 0)} {
            set zero [expr {$tp + ($t - $tp) * double($previous) / ($previous - $d)}]
        }
        if {$d > $band && $state != 1} {
            if {$zero ne ""} {
                lappend edges [list $zero 1]
            }
            set state 1
        } elseif {$d < -$band && $state != -1} {
            if {$zero ne ""} {
                lappend edges [list $zero -1]
            }
            set state -1
        }
        set previous $d
        set tp $t
    }

    set halves {}
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        lassign $edge begin sign
        set end [lindex $next 0]
        if {$begin >= $start && $end <= $stop} {
            lappend halves [list $begin $end $sign]
        }
    }
    return $halves
}

# Driven pulses of the pass gate that belongs to each half-cycle (gate 1 while
# the first terminal is above, gate 2 while it is below), as a list of
# {start stop sign count}.
proc measure::pulses_per_half_cycle {time diff gate1 gate2 level start stop} {
    set falls [dict create \
        1  [measure::gate_on_times $time $gate1 $level $start $stop] \
        -1 [measure::gate_on_times $time $gate2 $level $start $stop]]
    set out {}
    foreach half [measure::half_cycles $time $diff $start $stop] {
        lassign $half begin end sign
        set count 0
        foreach fall [dict get $falls $sign] {
            if {$fall >= $begin && $fall < $end} {
                incr count
            }
        }
        lappend out [list $begin $end $sign $count]
    }
    return $out
}

# Charge carried each way over the window, as {positive negative}, both as
# magnitudes, with every sign change located by interpolation.
proc measure::charges {time current start stop} {
    lassign [measure::slice $time $current $start $stop] ts ys
    set positive 0.0
    set negative 0.0
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set dt [expr {[lindex $ts $i] - [lindex $ts [expr {$i - 1}]]}]
        set y0 [lindex $ys [expr {$i - 1}]]
        set y1 [lindex $ys $i]
        if {$y0 >= 0 && $y1 >= 0} {
            set positive [expr {$positive + 0.5 * $dt * ($y0 + $y1)}]
        } elseif {$y0 <= 0 && $y1 <= 0} {
            set negative [expr {$negative - 0.5 * $dt * ($y0 + $y1)}]
        } else {
            set tz [expr {$dt * double($y0) / ($y0 - $y1)}]
            if {$y0 > 0} {
                set positive [expr {$positive + 0.5 * $tz * $y0}]
                set negative [expr {$negative - 0.5 * ($dt - $tz) * $y1}]
            } else {
                set negative [expr {$negative - 0.5 * $tz * $y0}]
                set positive [expr {$positive + 0.5 * ($dt - $tz) * $y1}]
            }
        }
    }
    return [list $positive $negative]
}

# ==============================================================================
# Slow components
# ==============================================================================

# Means over consecutive whole periods from start, the last incomplete period
# left out. Returns {middles means}. One pass builds the running integral, so
# that long runs cut into many periods stay fast.
proc measure::period_means {time values start stop {length ""}} {
    variable period
    if {$length eq ""} {
        set length $period
    }
    if {$start < [lindex $time 0] || $stop > [lindex $time end]} {
        error "window outside the waveform"
    }
    set count [expr {int(floor(($stop - $start) / $length + 1e-9))}]

    # running integral at each sample
    set running [list 0.0]
    set sum 0.0
    for {set i 1} {$i < [llength $time]} {incr i} {
        set dt [expr {[lindex $time $i] - [lindex $time [expr {$i - 1}]]}]
        set sum [expr {$sum + 0.5 * $dt * ([lindex $values $i] + [lindex $values [expr {$i - 1}]])}]
        lappend running $sum
    }

    # running integral at each period boundary, walking forward once
    set edges {}
    set i 0
    set last [expr {[llength $time] - 1}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$start + $k * $length}]
        while {$i < $last - 1 && [lindex $time [expr {$i + 1}]] <= $t} {
            incr i
        }
        set t0 [lindex $time $i]
        set t1 [lindex $time [expr {$i + 1}]]
        set y0 [lindex $values $i]
        set y1 [lindex $values [expr {$i + 1}]]
        set y [expr {$t1 > $t0 ? $y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0) : $y0}]
        lappend edges [expr {[lindex $running $i] + 0.5 * ($t - $t0) * ($y0 + $y)}]
    }

    set middles {}
    set means {}
    for {set k 0} {$k < $count} {incr k} {
        lappend middles [expr {$start + ($k + 0.5) * $length}]
        lappend means [expr {([lindex $edges [expr {$k + 1}]] - [lindex $edges $k]) / $length}]
    }
    return [list $middles $means]
}

# Peak amplitude of the component at the given frequency, by a Fourier sum
# over a window of a whole number of its periods.
proc measure::fourier {time values frequency start stop} {
    set periods [expr {($stop - $start) * $frequency}]
    if {$periods < 0.5 || abs($periods - round($periods)) > 1e-6} {
        error "window of [format %.6g $periods] periods is not a whole number of periods"
    }
    set omega [expr {6.283185307179586 * $frequency}]
    lassign [measure::slice $time $values $start $stop] ts ys
    set cosine {}
    set sine {}
    foreach t $ts y $ys {
        set phase [expr {$omega * ($t - $start)}]
        lappend cosine [expr {$y * cos($phase)}]
        lappend sine [expr {$y * sin($phase)}]
    }
    set a [measure::integral $ts $cosine $start $stop]
    set b [measure::integral $ts $sine $start $stop]
    return [expr {2.0 * hypot($a, $b) / ($stop - $start)}]
}

package provide rectreg::measure 1.0
