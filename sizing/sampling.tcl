# ----------------------------------------------------------------------
# sampling.tcl   sampling relations of the lecture, recomputed
# ----------------------------------------------------------------------

package provide plecta::sizing 1.0

namespace eval plecta::sizing {
    variable boltzmann 1.380649e-23

    # Plausible range of each physical argument for this kit, by name:
    # least, greatest and unit. Node voltages reach 0.5 V past the rails
    # of the kit's 5 V devices (a bootstrapped 1.8 V gate stays below);
    # oxide capacitance spans the thick and thin gate oxides.
    variable ranges {
        bits            {1       20      bits}
        full_scale_v    {0.01    11      V}
        step_v          {1e-6    11      V}
        error_v         {1e-9    1       V}
        input_v         {-0.5    5.5     V}
        high_v          {-0.5    5.5     V}
        low_v           {-0.5    5.5     V}
        threshold_v     {-1.5    1.5     V}
        temperature_k   {200     450     K}
        capacitance_f   {1e-16   1e-9    F}
        overlap_f       {1e-19   1e-12   F}
        oxide_f_um2     {1e-15   2e-14   F/um2}
        width_um        {0.1     1000    um}
        length_um       {0.1     1000    um}
        rate_hz         {1       1e10    Hz}
        time_s          {1e-13   1       s}
        track_s         {1e-13   1       s}
        time_constant_s {1e-13   1       s}
        source_ohm      {0       1e9     ohm}
    }
    namespace export ktc_capacitance ktc_noise noise_met settling_ratio \
        settling_resistance settling_met switch_resistance slow_feedthrough \
        slow_gain_error fast_injection mim_capacitance mim_side mim_sigma
}

# ---------------------------------------------------------------- arguments

# A decimal number, finite once read. Hex, binary, Inf and NaN are
# refused, and so is a decimal that overflows (1e400). The value is read
# with scan because expr takes a leading zero as octal (010 is 8).
proc plecta::sizing::number {caller name value} {
    set decimal {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $decimal $value]} {
        error "$caller: -$name '$value' is not a number"
    }
    set number [scan $value %g]
    if {!($number > -Inf && $number < Inf)} {
        error "$caller: -$name '$value' is not a finite number"
    }
    return $number
}

# A block's specification and plan choices, with each key of overrides
# replacing one of either. Returns the two dicts.
proc plecta::sizing::overridden {caller spec choice overrides} {
    if {[llength $overrides] % 2 != 0} {
        error "$caller: overrides must be key value pairs, got '$overrides'"
    }
    dict for {key value} $overrides {
        set number [number $caller $key $value]
        if {[dict exists $spec $key]} {
            dict set spec $key $number
        } elseif {[dict exists $choice $key]} {
            dict set choice $key $number
        } else {
            error "$caller: '$key' is neither in the specification nor a choice"
        }
    }
    return [list $spec $choice]
}

# A result that overflowed or lost its meaning is refused, not returned.
proc plecta::sizing::finite {caller value} {
    if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
        error "$caller: the result $value is not a finite number"
    }
    return $value
}

# Reads -name value pairs against a table of rows
#   name check
# where check is positive, nonnegative, real, or bits (an integer of at
# least 1). Every name is required unless it has a default in defaults,
# and every value must lie in its name's plausible range.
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
        set number [number $caller $name $value]
        variable ranges
        if {![dict exists $ranges $name]} {
            error "$caller: -$name has no plausible range"
        }
        lassign [dict get $ranges $name] least greatest unit
        if {$number < $least || $number > $greatest} {
            error "$caller: -$name $value $unit lies outside $least to $greatest $unit,\
                the plausible range for this kit"
        }
        switch -- $check {
            positive {
                if {$number <= 0} { error "$caller: -$name $value must be above zero" }
            }
            nonnegative {
                if {$number < 0} { error "$caller: -$name $value must not be negative" }
            }
            bits {
                if {$number != floor($number) || $number < 1} {
                    error "$caller: -$name $value must be a whole number of bits, at least 1"
                }
                set number [expr {entier($number)}]
            }
            real {}
            default { error "$caller: no check '$check'" }
        }
        upvar 1 $name variable
        set variable $number
    }
}

# ---------------------------------------------------------------- kT/C noise

# Smallest sampling capacitance whose kT/C noise equals the quantisation
# noise of a B-bit converter, 12kT·2^(2B)/VFS² (lecture "EE247 Lecture
# 16: Data Converters, ADC Design (Sampling)", slides 16 and 17). Farads.
proc plecta::sizing::ktc_capacitance {args} {
    variable boltzmann
    arguments ktc_capacitance {bits bits full_scale_v positive temperature_k positive} $args \
        {temperature_k 300}
    return [finite ktc_capacitance \
        [expr {12.0 * $boltzmann * $temperature_k * pow(2, 2 * $bits) / ($full_scale_v ** 2)}]]
}

# Sampled noise sqrt(kT/C) in volts rms.
proc plecta::sizing::ktc_noise {args} {
    variable boltzmann
    arguments ktc_noise {capacitance_f positive temperature_k positive} $args
    return [finite ktc_noise [expr {sqrt($boltzmann * $temperature_k / $capacitance_f)}]]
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
# 2(B+1)·ln2 (lecture "EE247 Lecture 16: Data Converters, ADC Design (Sampling)",
# slides 29 and 30). The lecture writes 2B·ln2, which settles to one LSB
# only; -form lecture returns that figure.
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
    return [finite settling_resistance [expr {1.0 / ($rate_hz * $ratio * $capacitance_f)}]]
}

# True when a time constant settles within half an LSB in the track time.
proc plecta::sizing::settling_met {args} {
    arguments settling_met {time_constant_s positive track_s positive bits bits} $args
    set needed [expr {($bits + 1) * log(2)}]
    set ratio [finite settling_met [expr {$track_s / $time_constant_s}]]
    return [expr {$ratio >= $needed}]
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
    set tau [finite switch_resistance [expr {$time_s / log($step_v / $error_v)}]]
    set total [expr {$tau / $capacitance_f}]
    if {$total <= $source_ohm} {
        error "switch_resistance: no switch can meet it, the source alone gives a time constant\
            of [format %.3g [expr {$source_ohm * $capacitance_f}]] s against [format %.3g $tau] s"
    }
    return [finite switch_resistance [expr {$total - $source_ohm}]]
}

# ---------------------------------------------------------------- charge injection

# Slow-clock feedthrough, Cov/(Cov+Cs)·(Vin+Vth−VL) (lecture
# "EE247 Lecture 16: Data Converters, ADC Design (Sampling)", slides 66 and 67). Volts.
proc plecta::sizing::slow_feedthrough {args} {
    arguments slow_feedthrough {overlap_f positive capacitance_f positive input_v real
        threshold_v real low_v real} $args
    return [finite slow_feedthrough \
        [expr {$overlap_f / ($overlap_f + $capacitance_f) * ($input_v + $threshold_v - $low_v)}]]
}

# Gain error of the slow-clock feedthrough, Cov/Cs.
proc plecta::sizing::slow_gain_error {args} {
    arguments slow_gain_error {overlap_f positive capacitance_f positive} $args
    return [finite slow_gain_error [expr {$overlap_f / $capacitance_f}]]
}

# Fast-clock error, half the channel charge onto Cs plus the overlap
# step Cov/(Cov+Cs)·(VH−VL) (lecture "EE247 Lecture 16: Data Converters, ADC Design (Sampling)",
# slides 69 and 70). Returns a dict of the channel term, the overlap term
# and their sum, in volts.
proc plecta::sizing::fast_injection {args} {
    arguments fast_injection {width_um positive length_um positive oxide_f_um2 positive
        overlap_f positive capacitance_f positive input_v real threshold_v real
        high_v real low_v real} $args
    if {$low_v >= $high_v} {
        error "fast_injection: the gate's low level $low_v V is not below its high level $high_v V"
    }
    set overdrive [expr {$high_v - $input_v - $threshold_v}]
    if {$overdrive <= 0} {
        error "fast_injection: the switch is off, VH \u2212 Vin \u2212 Vth = $overdrive V"
    }
    set channel [expr {0.5 * $width_um * $length_um * $oxide_f_um2 * $overdrive / $capacitance_f}]
    set overlap [expr {$overlap_f / ($overlap_f + $capacitance_f) * ($high_v - $low_v)}]
    set total [expr {$channel + $overlap}]
    foreach value [list $channel $overlap $total] {
        finite fast_injection $value
    }
    return [dict create channel_v $channel overlap_v $overlap total_v $total]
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
    fconfigure $handle -encoding utf-8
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
    return [finite mim_capacitance [expr {$area_cap * ($width_um + $grow) * ($length_um + $grow)}]]
}

# Drawn side in um, on the 0.01 um grid, of a square unit of the given
# capacitance at the nominal model.
proc plecta::sizing::mim_side {args} {
    arguments mim_side {capacitance_f positive} $args
    set area_cap [mim_parameter sw_cap_mim_ca]
    set grow     [expr {[mim_parameter sw_cap_mim_dw] * 1e6}]
    set side [finite mim_side [expr {sqrt($capacitance_f / $area_cap) - $grow}]]
    if {$side < 2.0} {
        error "mim_side: [format %.3g $capacitance_f] F needs a side of [format %.2f $side] um,\
            below the kit's least MiM side of 2 um"
    }
    return [expr {round($side * 100.0) / 100.0}]
}

# Relative 1-sigma mismatch of one drawn cap_mim_m3_1, the kit's
# matching constant over the square root of the grown area in um².
proc plecta::sizing::mim_sigma {args} {
    arguments mim_sigma {width_um positive length_um positive} $args
    set grow     [expr {[mim_parameter sw_cap_mim_dw] * 1e6}]
    set constant [global_parameter sw_mm_cmim]
    return [finite mim_sigma [expr {$constant / sqrt(($width_um + $grow) * ($length_um + $grow))}]]
}

# A plain parameter of the kit's global model file.
proc plecta::sizing::global_parameter {name} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "global_parameter: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    if {![file readable $path]} {
        error "global_parameter: can't read the kit's global parameters $path"
    }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*($number)\\s*(;.*)?$" $text -> value]} {
        error "global_parameter: no parameter $name in $path"
    }
    return $value
}
