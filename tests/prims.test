# ----------------------------------------------------------------------
# prims.test   primitive generators, their views and unit size
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
configure {*}$argv

set root    [file normalize [file join [file dirname [info script]] ..]]
set pdk     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set env(PDK_ROOT) $pdk
set magicrc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
set scratch [file join $root build test prims]
file delete -force $scratch
file mkdir $scratch

source [file join $root checks pins.tcl]
source [file join $root prims lib.tcl]

# ---------------------------------------------------------------- helpers

# Runs a generator in a folder of its own. Returns the exit code, the
# output and the files it left under build/.
proc generate {generator args} {
    set folder [file join $::scratch run[incr ::runs]]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set code [catch {
        exec magic -dnull -noconsole -rcfile $::magicrc \
            [file join $::root prims $generator] {*}$args </dev/null 2>@1
    } output]
    cd $here
    set files [glob -nocomplain -type f -directory [file join $folder build] */*]
    return [list $code $output $files $folder]
}

# A refusal: exit 1, the message on its own line, nothing written.
proc refused {generator arguments pattern} {
    lassign [generate $generator {*}$arguments] code output files
    set line [lsearch -inline -glob [split $output \n] "$generator: error:*"]
    set result {}
    if {$code == 0} { lappend result "exit 0" }
    if {![regexp -- $pattern $line]} { lappend result "message '$line' lacks '$pattern'" }
    if {[llength $files] > 0} { lappend result "left [llength $files] files" }
    return [expr {$result eq "" ? "refused" : [join $result "; "]}]
}

# ---------------------------------------------------------------- refusals

# A valid parameter set of each generator, which each case changes.
set bases {
    mim_array.tcl    {unit=1.0 units=2 groups=2 ring=1}
    switch_pair.tcl  {type=n w=10 l=0.15 fingers=2 devices=2}
    res_array.tcl    {width=5.73 length=25 segments=8 groups=2 dummies=1}
    ptap_ring.tcl    {w=20 h=10 ring=0.41}
    dnw_ring.tcl     {w=12 h=14 ring=0.41}
    mirror.tcl       {type=n w=2 l=16 ratio=4 dummies=1}
}

# generator, case, arguments in place of or beside the base, message
set refusals {
    mim_array.tcl    missing_unit     {-unit}               {missing parameter 'unit'}
    mim_array.tcl    missing_units    {-units}              {missing parameter 'units'}
    mim_array.tcl    missing_groups   {-groups}             {missing parameter 'groups'}
    mim_array.tcl    unknown_key      {colour=red}          {unknown parameter 'colour'}
    mim_array.tcl    garbled_word     {unit1.0}             {garbled parameter 'unit1.0'}
    mim_array.tcl    garbled_unit     {unit=1.0pF}          {unit = '1.0pF' is not a number}
    mim_array.tcl    garbled_units    {units=2.5}           {units = '2.5' is not an integer}
    mim_array.tcl    twice            {unit=0.5}            {unit given twice}
    mim_array.tcl    unit_low         {unit=0.0099}         {unit = 0.0099 is below its limit 0.01}
    mim_array.tcl    unit_high        {unit=1.8001}         {unit = 1.8001 is above its limit 1.8}
    mim_array.tcl    units_low        {units=0}             {units = 0 is below its limit 1}
    mim_array.tcl    units_high       {units=33}            {units = 33 is above its limit 32}
    mim_array.tcl    groups_low       {groups=0}            {groups = 0 is below its limit 1}
    mim_array.tcl    groups_high      {groups=9}            {groups = 9 is above its limit 8}
    mim_array.tcl    ring_low         {ring=-1}             {ring = -1 is below its limit 0}
    mim_array.tcl    ring_high        {ring=3}              {ring = 3 is above its limit 2}
    mim_array.tcl    nokit            {kit=nokit}           {kit 'nokit' is not supported}
    switch_pair.tcl  missing_type     {-type}               {missing parameter 'type'}
    switch_pair.tcl  missing_w        {-w}                  {missing parameter 'w'}
    switch_pair.tcl  missing_l        {-l}                  {missing parameter 'l'}
    switch_pair.tcl  unknown_key      {width=10}            {unknown parameter 'width'}
    switch_pair.tcl  garbled_word     {w10}                 {garbled parameter 'w10'}
    switch_pair.tcl  garbled_w        {w=10um}              {w = '10um' is not a number}
    switch_pair.tcl  garbled_type     {type=x}              {type = 'x' is not one of: n, p}
    switch_pair.tcl  garbled_share    {share=body}          {share = 'body' is not one of}
    switch_pair.tcl  w_low            {w=0.4199}            {w = 0.4199 is below its limit 0.42}
    switch_pair.tcl  w_high           {w=100.01}            {w = 100.01 is above its limit 100}
    switch_pair.tcl  l_low            {l=0.1499}            {l = 0.1499 is below its limit 0.15}
    switch_pair.tcl  l_high           {l=10.01}             {l = 10.01 is above its limit 10}
    switch_pair.tcl  fingers_low      {fingers=0}           {fingers = 0 is below its limit 1}
    switch_pair.tcl  fingers_high     {fingers=17}          {fingers = 17 is above its limit 16}
    switch_pair.tcl  devices_low      {devices=0}           {devices = 0 is below its limit 1}
    switch_pair.tcl  devices_high     {devices=3}           {devices = 3 is above its limit 2}
    switch_pair.tcl  finger_width     {w=0.83}              {0.415 .*below.* 0.42}
    switch_pair.tcl  share_single     {devices=1 share=gate} {share}
    switch_pair.tcl  l_grid           {l=0.152}             {l = 0.152 um is not on the 0.005 um grid}
    switch_pair.tcl  finger_grid      {fingers=3}           {w/fingers = 3.33333 um is not on the 0.005 um grid}
    switch_pair.tcl  nokit            {kit=nokit}           {kit 'nokit' is not supported}
    res_array.tcl    missing_width    {-width}              {missing parameter 'width'}
    res_array.tcl    missing_length   {-length}             {missing parameter 'length'}
    res_array.tcl    missing_segments {-segments}           {missing parameter 'segments'}
    res_array.tcl    missing_groups   {-groups}             {missing parameter 'groups'}
    res_array.tcl    unknown_key      {pitch=6}             {unknown parameter 'pitch'}
    res_array.tcl    garbled_word     {length25}            {garbled parameter 'length25'}
    res_array.tcl    garbled_length   {length=25um}         {length = '25um' is not a number}
    res_array.tcl    garbled_width    {width=1.4}           {width = '1.4' is not one of: 0.35, 0.69, 1.41, 2.85, 5.73}
    res_array.tcl    garbled_segments {segments=2.5}        {segments = '2.5' is not an integer}
    res_array.tcl    twice            {length=10}           {length given twice}
    res_array.tcl    length_low       {length=0.99}         {length = 0.99 is below its limit 1}
    res_array.tcl    length_high      {length=50.01}        {length = 50.01 is above its limit 50}
    res_array.tcl    length_grid      {length=10.005}       {length = 10.005 um is not on the 0.01 um grid}
    res_array.tcl    segments_low     {segments=0}          {segments = 0 is below its limit 1}
    res_array.tcl    segments_high    {segments=17}         {segments = 17 is above its limit 16}
    res_array.tcl    groups_low       {groups=1}            {groups = 1 is below its limit 2}
    res_array.tcl    groups_high      {groups=9}            {groups = 9 is above its limit 8}
    res_array.tcl    dummies_low      {dummies=0}           {dummies = 0 is below its limit 1}
    res_array.tcl    dummies_high     {dummies=3}           {dummies = 3 is above its limit 2}
    res_array.tcl    nokit            {kit=nokit}           {kit 'nokit' is not supported}
    ptap_ring.tcl    missing_w        {-w}                  {missing parameter 'w'}
    ptap_ring.tcl    missing_h        {-h}                  {missing parameter 'h'}
    ptap_ring.tcl    unknown_key      {width=20}            {unknown parameter 'width'}
    ptap_ring.tcl    garbled_word     {w20}                 {garbled parameter 'w20'}
    ptap_ring.tcl    garbled_w        {w=20um}              {w = '20um' is not a number}
    ptap_ring.tcl    garbled_h        {h=1e}                {h = '1e' is not a number}
    ptap_ring.tcl    garbled_ring     {ring=wide}           {ring = 'wide' is not a number}
    ptap_ring.tcl    twice            {h=12}                {h given twice}
    ptap_ring.tcl    w_low            {w=0.995}             {w = 0.995 is below its limit 1.0}
    ptap_ring.tcl    w_high           {w=500.005}           {w = 500.005 is above its limit 500}
    ptap_ring.tcl    h_low            {h=0.995}             {h = 0.995 is below its limit 1.0}
    ptap_ring.tcl    h_high           {h=500.005}           {h = 500.005 is above its limit 500}
    ptap_ring.tcl    ring_low         {ring=0.4}            {ring = 0.4 is below its limit 0.41}
    ptap_ring.tcl    ring_high        {ring=2.01}           {ring = 2.01 is above its limit 2.0}
    ptap_ring.tcl    w_grid           {w=20.002}            {w = 20.002 um is not on the 0.005 um grid}
    ptap_ring.tcl    h_grid           {h=10.001}            {h = 10.001 um is not on the 0.005 um grid}
    ptap_ring.tcl    ring_grid        {ring=0.415}          {ring = 0.415 um is not on the 0.01 um grid}
    ptap_ring.tcl    nokit            {kit=nokit}           {kit 'nokit' is not supported}
    ptap_ring.tcl    content_and_box  {content=plecta_nsw_w1_l0p15_f1_d1_none} {w and h follow from the content cell}
    ptap_ring.tcl    content_missing  {-w -h content=plecta_nothing} {content cell plecta_nothing has no layout in build/mag}
    ptap_ring.tcl    content_garbled  {-w -h content=../plecta_nothing} {content = '../plecta_nothing' is not a name}
    dnw_ring.tcl     missing_w        {-w}                  {missing parameter 'w'}
    dnw_ring.tcl     missing_h        {-h}                  {missing parameter 'h'}
    dnw_ring.tcl     unknown_key      {width=20}            {unknown parameter 'width'}
    dnw_ring.tcl     garbled_word     {w20}                 {garbled parameter 'w20'}
    dnw_ring.tcl     garbled_w        {w=20um}              {w = '20um' is not a number}
    dnw_ring.tcl     garbled_h        {h=1e}                {h = '1e' is not a number}
    dnw_ring.tcl     garbled_ring     {ring=wide}           {ring = 'wide' is not a number}
    dnw_ring.tcl     twice            {h=12}                {h given twice}
    dnw_ring.tcl     w_low            {w=0.995}             {w = 0.995 is below its limit 1.0}
    dnw_ring.tcl     w_high           {w=500.005}           {w = 500.005 is above its limit 500}
    dnw_ring.tcl     h_low            {h=0.995}             {h = 0.995 is below its limit 1.0}
    dnw_ring.tcl     h_high           {h=500.005}           {h = 500.005 is above its limit 500}
    dnw_ring.tcl     ring_low         {ring=0.4}            {ring = 0.4 is below its limit 0.41}
    dnw_ring.tcl     ring_high        {ring=2.01}           {ring = 2.01 is above its limit 2.0}
    dnw_ring.tcl     w_grid           {w=20.002}            {w = 20.002 um is not on the 0.005 um grid}
    dnw_ring.tcl     h_grid           {h=14.001}            {h = 14.001 um is not on the 0.005 um grid}
    dnw_ring.tcl     ring_grid        {ring=0.415}          {ring = 0.415 um is not on the 0.01 um grid}
    dnw_ring.tcl     nokit            {kit=nokit}           {kit 'nokit' is not supported}
    dnw_ring.tcl     content_and_box  {content=plecta_nsw_w1_l0p15_f1_d1_none} {w and h follow from the content cell}
    dnw_ring.tcl     content_missing  {-w -h content=plecta_nothing} {content cell plecta_nothing has no layout in build/mag}
    dnw_ring.tcl     content_garbled  {-w -h content=../plecta_nothing} {content = '../plecta_nothing' is not a name}
    mirror.tcl       missing_type     {-type}               {missing parameter 'type'}
    mirror.tcl       missing_w        {-w}                  {missing parameter 'w'}
    mirror.tcl       missing_l        {-l}                  {missing parameter 'l'}
    mirror.tcl       missing_ratio    {-ratio}              {missing parameter 'ratio'}
    mirror.tcl       unknown_key      {pitch=2}             {unknown parameter 'pitch'}
    mirror.tcl       garbled_word     {ratio4}              {garbled parameter 'ratio4'}
    mirror.tcl       garbled_w        {w=2um}               {w = '2um' is not a number}
    mirror.tcl       garbled_type     {type=x}              {type = 'x' is not one of: n, p}
    mirror.tcl       garbled_ratio    {ratio=4.5}           {ratio = '4.5' is not an integer}
    mirror.tcl       garbled_dummies  {dummies=one}         {dummies = 'one' is not an integer}
    mirror.tcl       twice            {ratio=2}             {ratio given twice}
    mirror.tcl       w_low            {w=0.4199}            {w = 0.4199 is below its limit 0.42}
    mirror.tcl       w_high           {w=20.01}             {w = 20.01 is above its limit 20}
    mirror.tcl       l_low            {l=0.1499}            {l = 0.1499 is below its limit 0.15}
    mirror.tcl       l_high           {l=20.01}             {l = 20.01 is above its limit 20}
    mirror.tcl       fingers_low      {fingers=0}           {fingers = 0 is below its limit 1}
    mirror.tcl       fingers_high     {fingers=9}           {fingers = 9 is above its limit 8}
    mirror.tcl       finger_width     {w=0.83 fingers=2}    {w/fingers = 0.415 um is below the 0.42 um minimum finger width}
    mirror.tcl       finger_grid      {fingers=3}           {w/fingers = 0.666667 um is not on the 0.005 um grid}
    mirror.tcl       ratio_low        {ratio=0}             {ratio = 0 is below its limit 1}
    mirror.tcl       ratio_high       {ratio=17}            {ratio = 17 is above its limit 16}
    mirror.tcl       dummies_low      {dummies=0}           {dummies = 0 is below its limit 1}
    mirror.tcl       dummies_high     {dummies=3}           {dummies = 3 is above its limit 2}
    mirror.tcl       w_grid           {w=2.001}             {w/fingers = 2.001 um is not on the 0.005 um grid}
    mirror.tcl       l_grid           {l=16.002}            {l = 16.002 um is not on the 0.005 um grid}
    mirror.tcl       nokit            {kit=nokit}           {kit 'nokit' is not supported}
}

# A word -key drops that key from the base; key=value replaces it, or
# is added twice where the case is about a repeated key.
proc arguments {base change case} {
    set words $base
    foreach word $change {
        if {[string index $word 0] eq "-"} {
            set words [lsearch -all -inline -not -glob $words "[string range $word 1 end]=*"]
        } elseif {$case ne "twice" && [regexp {^([a-z]+)=} $word -> key]} {
            set words [lsearch -all -inline -not -glob $words "$key=*"]
            lappend words $word
        } else {
            lappend words $word
        }
    }
    return $words
}

foreach {generator case change pattern} $refusals {
    set base [dict get $bases $generator]
    test refuse-[file rootname $generator]-$case "$generator refuses $case" \
        -body [list refused $generator [arguments $base $change $case] $pattern] \
        -result refused
}

# A failure while the views are written: the symbol's path is taken by
# a folder, so the last view can't be written after the others were.
test refuse-late-cleanup "a generator that fails after writing views removes them" -body {
    set folder [file join $::scratch late]
    file mkdir [file join $folder build sym plecta_ptap_ring_w2_h2_r0p41.sym]
    set here [pwd]
    cd $folder
    set code [catch {
        exec magic -dnull -noconsole -rcfile $::magicrc \
            [file join $::root prims ptap_ring.tcl] w=2 h=2 </dev/null 2>@1
    } output]
    cd $here
    set line [lsearch -inline -glob [split $output \n] "ptap_ring.tcl: error:*"]
    set left [glob -nocomplain -type f -directory [file join $folder build] */*]
    list $code [string match *plecta_ptap_ring_w2_h2_r0p41.sym* $line] [llength $left]
} -result {1 1 0}

# ---------------------------------------------------------------- cell names

proc cell_names {generator arguments} {
    lassign [generate $generator {*}$arguments] code output files
    if {$code != 0} { return "failed: [lindex [split $output \n] end]" }
    return [lsort -unique [lmap path $files {
        if {[file extension $path] ne ".gds"} { continue }
        file rootname [file tail $path]
    }]]
}

test names-mim "two unit sizes give two MiM cell names" -body {
    set first  [cell_names mim_array.tcl {unit=1.0 units=1 groups=1 ring=0}]
    set second [cell_names mim_array.tcl {unit=0.5 units=1 groups=1 ring=0}]
    list $first $second [expr {$first ne $second}]
} -result {plecta_mim_cc_1x1_u1p0_r0 plecta_mim_cc_1x1_u0p5_r0 1}

test names-switch "two widths give two switch cell names" -body {
    set first  [cell_names switch_pair.tcl {type=n w=1 l=0.15 fingers=1 devices=1}]
    set second [cell_names switch_pair.tcl {type=n w=1.5 l=0.15 fingers=1 devices=1}]
    list $first $second [expr {$first ne $second}]
} -result {plecta_nsw_w1_l0p15_f1_d1_none plecta_nsw_w1p5_l0p15_f1_d1_none 1}

test names-res "two widths give two resistor-array cell names" -body {
    set first  [cell_names res_array.tcl {width=0.35 length=1 segments=1 groups=2}]
    set second [cell_names res_array.tcl {width=0.69 length=1 segments=1 groups=2}]
    list $first $second [expr {$first ne $second}]
} -result {plecta_res_xhpo_w0p35_l1_s1_g2_d1 plecta_res_xhpo_w0p69_l1_s1_g2_d1 1}

test names-ptap "two ring widths give two p-tap ring cell names" -body {
    set first  [cell_names ptap_ring.tcl {w=20 h=10}]
    set second [cell_names ptap_ring.tcl {w=20 h=10 ring=0.5}]
    list $first $second [expr {$first ne $second}]
} -result {plecta_ptap_ring_w20_h10_r0p41 plecta_ptap_ring_w20_h10_r0p5 1}

test names-dnw "swapped sides give two deep n-well ring cell names" -body {
    set first  [cell_names dnw_ring.tcl {w=12 h=14}]
    set second [cell_names dnw_ring.tcl {w=14 h=12}]
    list $first $second [expr {$first ne $second}]
} -result {plecta_dnw_ring_w12_h14_r0p41 plecta_dnw_ring_w14_h12_r0p41 1}

test names-mirror "two ratios give two mirror cell names" -body {
    set first  [cell_names mirror.tcl {type=n w=2 l=4 ratio=4}]
    set second [cell_names mirror.tcl {type=n w=2 l=4 ratio=2}]
    list $first $second [expr {$first ne $second}]
} -result {plecta_nmirror_w2_l4_f1_r4_d1 plecta_nmirror_w2_l4_f1_r2_d1 1}

# Every naming parameter changed alone gives a name of its own.
set name_changes {
    mim_array.tcl   {unit=0.1 units=1 groups=1 ring=0}
                    {unit=0.2 units=2 groups=2 ring=1}
    switch_pair.tcl {type=n w=1 l=0.15 fingers=1 devices=1}
                    {type=p w=2 l=0.2 fingers=2 devices=2 {devices=2 share=gate}}
    res_array.tcl   {width=0.35 length=1 segments=1 groups=2}
                    {width=0.69 length=2 segments=2 groups=3 dummies=2}
    ptap_ring.tcl   {w=2 h=2}
                    {w=3 h=3 ring=0.5}
    dnw_ring.tcl    {w=2 h=2}
                    {w=3 h=3 ring=0.5}
    mirror.tcl      {type=n w=1 l=0.5 ratio=1}
                    {type=p w=2 l=1 ratio=2 dummies=2 {w=2 fingers=2}}
}

foreach {generator base changes} $name_changes {
    test names-each-[file rootname $generator] "$generator gives a new name for each parameter changed alone" -body {
        set names [list [cell_names $generator $base]]
        foreach change $changes {
            lappend names [cell_names $generator [arguments $base $change {}]]
        }
        list [llength $names] [llength [lsort -unique $names]] \
            [llength [lsearch -all -glob $names failed*]]
    } -result [list [expr {[llength $changes] + 1}] [expr {[llength $changes] + 1}] 0]
}

# ---------------------------------------------------------------- junction properties

# Each finger of a switch carries the kit schematics' junctions, 0.29 um
# of diffusion beyond the gate, worked out here by hand for 1.75 um fingers.
test switch_junctions {a 3.5/0.15 switch in two fingers has the kit's junction geometry} -body {
    lassign [generate switch_pair.tcl type=n w=3.5 l=0.15 fingers=2 devices=1] code output files
    if {$code != 0} { return "failed: [lindex [split $output \n] end]" }
    set handle [open [lsearch -inline -glob $files *.spice]]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    lmap line [regexp -all -inline -line {^XM.*$} $text] { lrange $line 6 end }
} -result [lrepeat 2 {W=1.75 L=0.15 AD=0.5075 AS=0.5075 PD=4.08 PS=4.08}]

# ---------------------------------------------------------------- mirror rows

# Roles of the active fingers along a mirror's row, read from its
# subcircuit, whose lines follow the row from left to right.
proc mirror_row {arguments} {
    lassign [generate mirror.tcl {*}$arguments] code output files
    if {$code != 0} { return "failed: [lindex [split $output \n] end]" }
    set spice [lsearch -inline -glob $files *.spice]
    set handle [open $spice]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    set roles {}
    set models {}
    foreach line [split $text \n] {
        if {[regexp {^X([IO])[0-9]+ \S+ \S+ \S+ \S+ (\S+)} $line -> role model]} {
            lappend roles [string tolower $role]
            lappend models $model
        }
    }
    return [list $roles [lsort -unique $models]]
}

# Centroid of one role, in finger pitches from the row's centre.
proc centroid {roles role} {
    set sum 0.0
    set count 0
    set index 0
    foreach item $roles {
        if {$item eq $role} {
            set sum [expr {$sum + $index}]
            incr count
        }
        incr index
    }
    return [format %.3f [expr {$sum / $count - ([llength $roles] - 1) / 2.0}]]
}

test mirror-fingers-even "two fingers centre both devices of a 1:3 mirror" -body {
    lassign [mirror_row {type=n w=4 l=1 fingers=2 ratio=3}] roles models
    list $roles [centroid $roles i] [centroid $roles o] $models
} -result {{o i o o o o i o} 0.000 0.000 sky130_fd_pr__nfet_01v8}

test mirror-fingers-one "one finger leaves a 1:3 mirror's centroids apart" -body {
    lassign [mirror_row {type=n w=2 l=1 ratio=3}] roles
    list $roles [centroid $roles i] [centroid $roles o]
} -result {{o i o o} -0.500 0.167}

test mirror-pfet "a pfet mirror holds pfet_01v8 fingers in an n-tap ring" -body {
    lassign [generate mirror.tcl type=p w=2 l=1 ratio=2] code output files
    set mag [lsearch -inline -glob $files *plecta_pmirror*.mag]
    set handle [open $mag]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    lassign [mirror_row {type=p w=2 l=1 ratio=2}] roles models
    list $code $roles $models [regexp {string plecta_rings \{nsd } $text]
} -result {0 {o i o} sky130_fd_pr__pfet_01v8 1}

# ---------------------------------------------------------------- rings around content

# Draws a content cell, then a ring around it, in one run folder.
# Returns the ring's subcircuit text and LEF size, and the content's
# LEF size.
proc ring_around {ring content_generator content_arguments content} {
    set folder [file join $::scratch ring[incr ::runs]]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set code [catch {
        exec magic -dnull -noconsole -rcfile $::magicrc \
            [file join $::root prims $content_generator] {*}$content_arguments </dev/null 2>@1
        exec magic -dnull -noconsole -rcfile $::magicrc \
            [file join $::root prims $ring] content=$content </dev/null 2>@1
    } output]
    cd $here
    if {$code != 0} { return "failed: [lsearch -inline -glob [split $output \n] *error:*]" }
    set spice [lindex [glob -directory [file join $folder build spice] plecta_*ring_*.spice] 0]
    set cell  [file rootname [file tail $spice]]
    set handle [open $spice]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    set sizes {}
    foreach name [list $cell $content] {
        set handle [open [file join $folder build lef $name.lef]]
        fconfigure $handle -encoding utf-8
        regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [read $handle] -> width height
        close $handle
        lappend sizes [list $width $height]
    }
    return [list $cell $text {*}$sizes]
}

test ring-content-nfet "a p-tap ring joins an nfet content's body to its own port" -body {
    lassign [ring_around ptap_ring.tcl switch_pair.tcl {type=n w=1 l=0.15 fingers=1 devices=1} \
        plecta_nsw_w1_l0p15_f1_d1_none] cell text
    list $cell [regexp -line {^\.subckt \S+ d g s sub$} $text] \
        [regexp -line {^Xcontent d g s sub plecta_nsw_w1_l0p15_f1_d1_none$} $text]
} -result {plecta_ptap_ring_r0p41_nsw_w1_l0p15_f1_d1_none 1 1}

test ring-content-pfet "a p-tap ring leaves a pfet content's n-well body as its own port" -body {
    lassign [ring_around ptap_ring.tcl switch_pair.tcl {type=p w=1 l=0.15 fingers=1 devices=1} \
        plecta_psw_w1_l0p15_f1_d1_none] cell text
    list $cell [regexp -line {^\.subckt \S+ d g s b sub$} $text]
} -result {plecta_ptap_ring_r0p41_psw_w1_l0p15_f1_d1_none 1}

test ring-content-dnw "a deep n-well ring joins an nfet content's body to the isolated p-well" -body {
    lassign [ring_around dnw_ring.tcl switch_pair.tcl {type=n w=1 l=0.15 fingers=1 devices=1} \
        plecta_nsw_w1_l0p15_f1_d1_none] cell text
    list $cell [regexp -line {^\.subckt \S+ d g s n p$} $text] \
        [regexp -line {^Xcontent d g s p plecta_nsw_w1_l0p15_f1_d1_none$} $text]
} -result {plecta_dnw_ring_r0p41_nsw_w1_l0p15_f1_d1_none 1 1}

test ring-content-dnw-pfet "a deep n-well ring refuses content with an n-well of its own" -body {
    set result [ring_around dnw_ring.tcl switch_pair.tcl {type=p w=1 l=0.15 fingers=1 devices=1} \
        plecta_psw_w1_l0p15_f1_d1_none]
    list [string match failed:* $result] [string match *nwell.2a* $result]
} -result {1 1}

test ring-content-res "a p-tap ring joins the resistor array's sub to its own, once" -body {
    lassign [ring_around ptap_ring.tcl res_array.tcl {width=0.35 length=1 segments=1 groups=2} \
        plecta_res_xhpo_w0p35_l1_s1_g2_d1] cell text
    list [regexp -line {^\.subckt \S+ a1 a2 b1 b2 sub$} $text] \
        [regexp -line {^Xcontent a1 a2 b1 b2 sub plecta_res_xhpo_w0p35_l1_s1_g2_d1$} $text]
} -result {1 1}

test ring-content-clash "a content port named like a ring port is refused" -body {
    set folder [file join $::scratch clash]
    file mkdir [file join $folder build mag]
    file copy -force [file join $::root tests cases prims plecta_clash.mag] [file join $folder build mag]
    set here [pwd]
    cd $folder
    set code [catch {
        exec magic -dnull -noconsole -rcfile $::magicrc \
            [file join $::root prims dnw_ring.tcl] content=plecta_clash </dev/null 2>@1
    } output]
    cd $here
    set line [lsearch -inline -glob [split $output \n] "dnw_ring.tcl: error:*"]
    list $code [string match "*content plecta_clash has a port p, which is also a port of the ring*" $line] \
        [llength [glob -nocomplain -type f -directory [file join $folder build] {gds/*} {spice/*} {lef/*} {sym/*}]]
} -result {1 1 0}

test ring-content-size "a p-tap ring is its content grown by 0.5 um of clearance and the ring" -body {
    lassign [ring_around ptap_ring.tcl mirror.tcl {type=n w=2 l=4 ratio=2} \
        plecta_nmirror_w2_l4_f1_r2_d1] cell text ring content
    lmap outer $ring inner $content { format %.2f [expr {$outer - $inner}] }
} -result {1.82 1.82}

test names-token "name tokens keep every digit" -body {
    list [plecta::token 0.12345] [plecta::token 0.12346] [plecta::token 10.0] [plecta::token 1.0 1]
} -result {0p12345 0p12346 10 1p0}

# ---------------------------------------------------------------- pin sets

set cases [file join $root tests cases pins]

test pins-equal "equal pin sets agree" -body {
    pins::compare cellx $cases/cellx.sym $cases/cellx.spice $cases/cellx.lef
} -result {}

test pins-short-symbol "a symbol short of a pin differs" -body {
    pins::compare cellx $cases/cellx_short.sym $cases/cellx.spice $cases/cellx.lef
} -result {cellx: pin vss is in the subcircuit and not in the symbol}

test pins-extra-lef "a LEF with an extra pin differs" -body {
    pins::compare cellx $cases/cellx.sym $cases/cellx.spice $cases/cellx_extra.lef
} -result {cellx: pin vdd is in the LEF and not in the subcircuit}

test pins-garbled "a pin box without a name fails" -body {
    pins::compare cellx $cases/cellx_garbled.sym $cases/cellx.spice $cases/cellx.lef
} -returnCodes error -match glob -result {pins: pin box without a name*}

test pins-missing "a missing view fails" -body {
    pins::compare cellx $cases/nothing.sym $cases/cellx.spice $cases/cellx.lef
} -returnCodes error -match glob -result {pins: can't read*}

test pins-wrong-cell "a subcircuit of another name fails" -body {
    pins::compare celly $cases/cellx.sym $cases/cellx.spice $cases/cellx.lef
} -returnCodes error -match glob -result {pins: no subcircuit celly*}

set committed [lsort [glob -nocomplain -directory [file join $root views spice] *.spice]]
test pins-committed-present "committed views exist" -body {
    expr {[llength $committed] >= 3}
} -result 1

foreach path $committed {
    set cell [file rootname [file tail $path]]
    test pins-$cell "symbol, subcircuit and LEF of $cell have one pin set" -body {
        pins::compare $cell [file join $root views sym $cell.sym] $path \
            [file join $root views lef $cell.lef]
    } -result {}
}

# ---------------------------------------------------------------- xschem

# Netlists a schematic holding one instance of a committed symbol with
# xschem in batch. Returns the instance line and whether xschem wrote a
# subcircuit of the cell's name, which would shadow its SPICE view.
proc xschem_instance {cell} {
    set folder [file join $::scratch xschem $cell]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::root views sym $cell.sym] $folder
    set handle [open [file join $folder top.sch] w]
    fconfigure $handle -encoding utf-8
    puts $handle "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    puts $handle "C {$cell.sym} 0 0 0 0 {name=x1}"
    close $handle
    set handle [open [file join $folder xschemrc] w]
    fconfigure $handle -encoding utf-8
    puts $handle "set XSCHEM_LIBRARY_PATH [list $folder]"
    close $handle
    set saved $::env(HOME)
    set ::env(HOME) $folder
    set code [catch {exec timeout 60 xschem --rcfile [file join $folder xschemrc] -q -x -n -s \
        -o $folder [file join $folder top.sch] </dev/null} output]
    set ::env(HOME) $saved
    set netlist [file join $folder top.spice]
    if {![file exists $netlist]} { error "xschem wrote no netlist: $output" }
    set handle [open $netlist]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    set line [lsearch -inline -regexp [split $text \n] {^x1 }]
    return [list $line [regexp -line "^\\.subckt $cell\\M" $text]]
}

foreach path $committed {
    set cell [file rootname [file tail $path]]
    test xschem-$cell "xschem netlists $cell as one instance line of the subcircuit's pin count" -body {
        lassign [xschem_instance $cell] line shadow
        set pins [pins::subcircuit $path $cell]
        list [llength $line] [lindex $line end] $shadow [llength $pins]
    } -result [list [expr {[llength [pins::subcircuit $path $cell]] + 2}] $cell 0 \
        [llength [pins::subcircuit $path $cell]]]
}

# ---------------------------------------------------------------- unit capacitance

# A single 1 pF unit, extracted by Magic and measured by an AC run,
# against the kit's model equation evaluated here.
proc unit_capacitance {} {
    lassign [generate mim_array.tcl unit=1.0 units=1 groups=1 ring=0] code output files folder
    if {$code != 0} { error "generator failed: $output" }
    set cell plecta_mim_cc_1x1_u1p0_r0
    set here [pwd]
    cd [file join $folder build mag]
    set script [file join $folder extract.tcl]
    set handle [open $script w]
    fconfigure $handle -encoding utf-8
    puts $handle "load $cell\nextract all\next2spice lvs\next2spice cthresh 0\next2spice -o $cell.ext.spice\nquit -noprompt"
    close $handle
    catch {exec magic -dnull -noconsole -rcfile $::magicrc $script </dev/null 2>@1} log
    cd $here
    set netlist [file join $folder build mag $cell.ext.spice]
    if {![file exists $netlist]} { error "no extracted netlist: $log" }

    set deck [file join $folder unit.sp]
    set handle [open $deck w]
    fconfigure $handle -encoding utf-8
    puts $handle "unit capacitance\n.lib $::pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $handle ".include $netlist\nxdut top1 bot $cell\nvtop top1 0 dc 0.9 ac 1\nvbot bot 0 dc 0"
    puts $handle ".control\nset num_threads=1\nac lin 1 1meg 1meg\nlet c = -imag(i(vtop))/(2*pi*1e6)\nprint c\n.endc\n.end"
    close $handle
    set here [pwd]
    cd $folder
    catch {exec ngspice -b $deck 2>@1} log
    cd $here
    if {![regexp {\mc\s*=\s*([-+0-9.eE]+)} $log -> value]} { error "no capacitance printed: $log" }
    return [expr {$value * 1e12}]
}

test unit-model-side "1 pF and 100 fF sides from the model equation" -body {
    # C = ca (w + dw)(l + dw), ca = 2 fF/um2 and dw = 0.15 um at nominal
    list [plecta::mim_side 1.0] [plecta::mim_side 0.1] \
        [format %.4f [plecta::mim_capacitance 22.21 22.21]]
} -result {22.21 6.92 0.9999}

test unit-extracted "extracted 1 pF unit within 5 % of the model equation" -body {
    set model     [plecta::mim_capacitance [plecta::mim_side 1.0] [plecta::mim_side 1.0]]
    set extracted [unit_capacitance]
    set error     [expr {100.0 * ($extracted / $model - 1)}]
    puts "unit: model [format %.4f $model] pF, extracted [format %.4f $extracted] pF, [format %+.2f $error] %"
    expr {abs($error) <= 5.0}
} -result 1

cleanupTests
