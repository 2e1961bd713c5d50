# ----------------------------------------------------------------------
# sampling.tcl   sampling relations of the lecture, recomputed
# ----------------------------------------------------------------------

package provide plecta::sizing 1.0

namespace eval plecta::sizing {
    variable boltzmann 1.380649e-23
    namespace export ktc_capacitance ktc_noise noise_met settling_ratio \
        settling_resistance settling_met switch_resistance slow_feedthrough \
        slow_gain_error fast_injection mim_capacitance mim_side
}

# ---------------------------------------------------------------- arguments

# Reads -name value pairs against a table of rows
#   name check
# where check is positive, nonnegative, real, or bits (an integer of at
# least 1). Every name is required unless it has a default in defaults.
# Values land in the caller's variables of the same name.
proc plecta::sizing::arguments {caller table words {defaults {}}} {
    if {[llength $words] % 2 != 0} {
        error "$caller: arguments must be -name value pairs, got '$words'"
    }
    set known [dict create {*}$table]
    set given [dict create]
    foreach {word value} $words {
        if {![regexp {^-([a-z][a-z0-9_]*)$} $word -> name]} {
            error "$caller: garbled argument name '$word'"
        }
        if {![dict exists $known $name]} {
            error "$caller: unknown argument -$name (known: -[join [dict keys $known] {, -}])"
        }
        if {[dict exists $given $name]} {
            error "$caller: argument -$name given twice"
        }
        dict set given $name $value
    }
    dict for {name check} $known {
        if {[dict exists $given $name]} {
            set value [dict get $given $name]
        } elseif {[dict exists $defaults $name]} {
            set value [dict get $defaults $name]
        } else {
            error "$caller: missing argument -$name"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$caller: -$name '$value' is not a number"
        }
        switch -- $check {
            positive {
                if {$value <= 0} { error "$caller: -$name $value must be above zero" }
            }
            nonnegative {
                if {$value < 0} { error "$caller: -$name $value must not be negative" }
            }
            bits {
                if {![string is entier -strict $value] || $value < 1} {
                    error "$caller: -$name $value must be a whole number of bits, at least 1"
                }
            }
            real {}
            default { error "$caller: no check '$check'" }
        }
        upvar 1 $name variable
        set variable [expr {$check eq "bits" ? $value + 0 : double($value)}]
    }
}

# ---------------------------------------------------------------- kT/C noise

# Smallest sampling capacitance whose kT/C noise equals the quantisation
# noise of a B-bit converter, 12kT·2^(2B)/VFS² (slides 16 and 17). Farads.
proc plecta::sizing::ktc_capacitance {args} {
    variable boltzmann
    arguments ktc_capacitance {bits bits full_scale_v positive temperature_k positive} $args \
        {temperature_k 300}
    return [expr {12.0 * $boltzmann * $temperature_k * pow(2, 2 * $bits) / ($full_scale_v ** 2)}]
}

# Sampled noise sqrt(kT/C) in volts rms.
proc plecta::sizing::ktc_noise {args} {
    variable boltzmann
    arguments ktc_noise {capacitance_f positive temperature_k positive} $args
    return [expr {sqrt($boltzmann * $temperature_k / $capacitance_f)}]
}

# True when the capacitance is at least the kT/C minimum.
proc plecta::sizing::noise_met {args} {
    arguments noise_met {capacitance_f positive bits bits full_scale_v positive temperature_k positive} \
        $args {temperature_k 300}
    set minimum [ktc_capacitance -bits $bits -full_scale_v $full_scale_v -temperature_k $temperature_k]
    return [expr {$capacitance_f >= $minimum}]
}

# ---------------------------------------------------------------- settling

# Smallest Ts/τ for a half-period track that settles within half an LSB,
# 2(B+1)·ln2 (slides 29 and 30). The lecture writes 2B·ln2, which settles
# to one LSB only; -form lecture returns that figure.
proc plecta::sizing::settling_ratio {args} {
    set form exact
    if {[set index [lsearch -exact $args -form]] >= 0} {
        set form [lindex $args [expr {$index + 1}]]
        set args [lreplace $args $index [expr {$index + 1}]]
        if {$form ni {exact lecture}} {
            error "settling_ratio: -form '$form' is not exact or lecture"
        }
    }
    arguments settling_ratio {bits bits} $args
    set steps [expr {$form eq "exact" ? $bits + 1 : $bits}]
    return [expr {2.0 * $steps * log(2)}]
}

# Largest switch resistance that settles a capacitance within half an
# LSB in half a clock period. Ohms.
proc plecta::sizing::settling_resistance {args} {
    set form exact
    if {[set index [lsearch -exact $args -form]] >= 0} {
        set form [lindex $args [expr {$index + 1}]]
        set args [lreplace $args $index [expr {$index + 1}]]
    }
    arguments settling_resistance {bits bits capacitance_f positive rate_hz positive} $args
    set ratio [settling_ratio -bits $bits -form $form]
    return [expr {1.0 / ($rate_hz * $ratio * $capacitance_f)}]
}

# True when a time constant settles within half an LSB in the track time.
proc plecta::sizing::settling_met {args} {
    arguments settling_met {time_constant_s positive track_s positive bits bits} $args
    set needed [expr {($bits + 1) * log(2)}]
    return [expr {$track_s / $time_constant_s >= $needed}]
}

# Largest switch resistance that settles an exponential step to the
# given error in the given time, in series with a source resistance.
# Refused when the source alone is too slow, since no switch can help.
proc plecta::sizing::switch_resistance {args} {
    arguments switch_resistance {step_v positive error_v positive time_s positive
        capacitance_f positive source_ohm nonnegative} $args
    if {$error_v >= $step_v} {
        error "switch_resistance: error $error_v V is not below the step $step_v V"
    }
    set tau [expr {$time_s / log($step_v / $error_v)}]
    set total [expr {$tau / $capacitance_f}]
    if {$total <= $source_ohm} {
        error "switch_resistance: no switch can meet it, the source alone gives a time constant\
            of [format %.3g [expr {$source_ohm * $capacitance_f}]] s against [format %.3g $tau] s"
    }
    return [expr {$total - $source_ohm}]
}

# ---------------------------------------------------------------- charge injection

# Slow-clock feedthrough, Cov/(Cov+Cs)·(Vin+Vth−VL) (slides 66 and 67).
# Volts.
proc plecta::sizing::slow_feedthrough {args} {
    arguments slow_feedthrough {overlap_f positive capacitance_f positive input_v real
        threshold_v real low_v real} $args
    return [expr {$overlap_f / ($overlap_f + $capacitance_f) * ($input_v + $threshold_v - $low_v)}]
}

# Gain error of the slow-clock feedthrough, Cov/Cs.
proc plecta::sizing::slow_gain_error {args} {
    arguments slow_gain_error {overlap_f positive capacitance_f positive} $args
    return [expr {$overlap_f / $capacitance_f}]
}

# Fast-clock error, half the channel charge onto Cs plus the overlap
# step Cov/(Cov+Cs)·(VH−VL) (slides 69 and 70). Returns a dict of the
# channel term, the overlap term and their sum, in volts.
proc plecta::sizing::fast_injection {args} {
    arguments fast_injection {width_um positive length_um positive oxide_f_um2 positive
        overlap_f positive capacitance_f positive input_v real threshold_v real
        high_v real low_v real} $args
    set overdrive [expr {$high_v - $input_v - $threshold_v}]
    if {$overdrive <= 0} {
        error "fast_injection: the switch is off, VH − Vin − Vth = $overdrive V"
    }
    set channel [expr {0.5 * $width_um * $length_um * $oxide_f_um2 * $overdrive / $capacitance_f}]
    set overlap [expr {$overlap_f / ($overlap_f + $capacitance_f) * ($high_v - $low_v)}]
    return [dict create channel_v $channel overlap_v $overlap total_v [expr {$channel + $overlap}]]
}

# ---------------------------------------------------------------- MiM unit

# A MiM model parameter from the kit's capacitor parameters at a corner
# (nom, low, high), nominal plus the corner offset.
proc plecta::sizing::mim_parameter {name {corner nom}} {
    if {$corner ni {nom low high}} {
        error "mim_parameter: corner '$corner' is not nom, low or high"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "mim_parameter: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous \
        parameters_cap_$corner.spice]
    if {![file readable $path]} {
        error "mim_parameter: can't read the kit's capacitor parameters $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set pattern "\\.param\\s+$name\\s*=\\s*\\{($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*\\}"
    if {![regexp $pattern $text -> nominal offset]} {
        error "mim_parameter: no parameter $name in $path"
    }
    return [expr {$nominal + $offset}]
}

# Capacitance in farads of a drawn cap_mim_m3_1, ca·(w + dw)·(l + dw),
# with ca in F/um² and dw in metres as the kit's parameter files give
# them.
proc plecta::sizing::mim_capacitance {args} {
    set corner nom
    if {[set index [lsearch -exact $args -corner]] >= 0} {
        set corner [lindex $args [expr {$index + 1}]]
        set args [lreplace $args $index [expr {$index + 1}]]
    }
    arguments mim_capacitance {width_um positive length_um positive} $args
    set area_cap [mim_parameter sw_cap_mim_ca $corner]
    set grow     [expr {[mim_parameter sw_cap_mim_dw $corner] * 1e6}]
    return [expr {$area_cap * ($width_um + $grow) * ($length_um + $grow)}]
}

# Drawn side in um, on the 0.01 um grid, of a square unit of the given
# capacitance at the nominal model.
proc plecta::sizing::mim_side {args} {
    arguments mim_side {capacitance_f positive} $args
    set area_cap [mim_parameter sw_cap_mim_ca]
    set grow     [expr {[mim_parameter sw_cap_mim_dw] * 1e6}]
    set side [expr {sqrt($capacitance_f / $area_cap) - $grow}]
    if {$side <= 0} {
        error "mim_side: [format %.3g $capacitance_f] F is below what any drawn unit gives"
    }
    return [expr {round($side * 100.0) / 100.0}]
}
