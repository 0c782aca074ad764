set cases [file join $root tests cases]
set scratch [file join $root build tests]
file mkdir $scratch

proc build {cell out sizes} {
    global root
    set status [catch {exec sh [file join $root magic build.sh] $cell $out $sizes 2>@1} output]
    return [list $status $output]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc finish {template raw lef} {
    global root scratch
    set status [catch {exec $::env(PYTHON) [file join $root finish finish.py] $template $raw $lef \
        [file join $scratch finished.gds] 2>@1} output]
    return [list $status $output]
}

test build-garbled-sizes "a garbled sizes file stops the generator" -body {
    build hv_inv_x1 [file join $scratch garbled] [file join $cases sizes_garbled.tcl]
} -match glob -result "1 *expected 'set width(NAME) NUMBER'*"

test build-missing-sizes "a missing sizes file stops the generator" -body {
    build hv_inv_x1 [file join $scratch missing] [file join $cases no_such_sizes.tcl]
} -match glob -result "1 *file missing or unreadable*"

test build-contact-short "a device too narrow for its contacts stops the generator" -body {
    build hv_inv_x1 [file join $scratch short] [file join $cases sizes_contact_short.tcl]
} -match glob -result "1 *Magic rule error*"

test build-contact-fits "the narrowest device that holds its contacts builds" -body {
    build hv_inv_x1 [file join $scratch fits] [file join $cases sizes_contact_fits.tcl]
} -result {0 {}}

# SIDE CLEARANCE
# A tree of its own with the template's side clearance replaced, because the
# generators read the template beside magic/draw.tcl
proc build_with_side {name side} {
    global root scratch
    set tree [file join $scratch $name]
    file delete -force $tree
    file mkdir [file join $tree magic] [file join $tree template] [file join $tree cells]
    file copy [file join $root magic draw.tcl] [file join $root magic build.sh] [file join $tree magic]
    file copy [file join $root template numbers.tcl] [file join $tree template]
    file copy [file join $root cells hv_inv_x1] [file join $tree cells]
    set template [read_text [file join $root template row.tcl]]
    if {![regsub -line {^set row\(metal1_side\) .*$} $template "set row(metal1_side) $side" template]} {
        error "template/row.tcl has no metal1_side"
    }
    set channel [open [file join $tree template row.tcl] w]
    puts -nonewline $channel $template
    close $channel
    set status [catch {exec sh [file join $tree magic build.sh] hv_inv_x1 [file join $tree out] 2>@1} output]
    return [list $status $output]
}

test build-output-side "Y of hv_inv_x1 stops at the side clearance" -body {
    lassign [build hv_inv_x1 [file join $scratch side] ""] status
    set lef [read_text [file join $scratch side hv_inv_x1.lef]]
    regexp {PIN Y\n.*?RECT ([0-9.]+) [0-9.]+ ([0-9.]+) [0-9.]+ ;} $lef -> left right
    list $status $left $right
} -result {0 1.360 1.810}

test build-side-landing "a side clearance that leaves a Via1 with its endcaps on Y builds" -body {
    lindex [build_with_side side_fits 0.135] 0
} -result 0

test build-side-past "a side clearance that leaves no Via1 on Y stops the generator" -body {
    build_with_side side_past 0.14
} -match glob -result "1 *pin Y on the track at 1.68 holds no Via1 inside the side clearance*"

test finish-missing-template "the finishing step fails without a template" -body {
    finish [file join $cases no_such_row.tcl] [file join $scratch fits hv_inv_x1.gds] [file join $scratch fits hv_inv_x1.lef]
} -match glob -result "1 *file missing or unreadable*"

test finish-garbled-template "the finishing step fails on a garbled template" -body {
    finish [file join $cases row_garbled.tcl] [file join $scratch fits hv_inv_x1.gds] [file join $scratch fits hv_inv_x1.lef]
} -match glob -result "1 *row_garbled.tcl:2: expected*"

test finish-template-key "the finishing step fails on a template without a height" -body {
    finish [file join $cases row_no_height.tcl] [file join $scratch fits hv_inv_x1.gds] [file join $scratch fits hv_inv_x1.lef]
} -match glob -result "1 *row(height) is missing*"

test finish-no-size "the finishing step fails on a LEF without SIZE" -body {
    finish [file join $root template row.tcl] [file join $scratch fits hv_inv_x1.gds] [file join $cases no_size.lef]
} -match glob -result "1 *no SIZE line*"

test finish-missing-gds "the finishing step fails without the raw layout" -body {
    finish [file join $root template row.tcl] [file join $scratch no_such.gds] [file join $scratch fits hv_inv_x1.lef]
} -match glob -result "1 *cannot read*"

test site-lef "the site LEF carries the template's site and height" -body {
    exec tclsh [file join $root template site_lef.tcl] [file join $scratch site.lef]
    set channel [open [file join $scratch site.lef]]
    set text [read $channel]
    close $channel
    regexp -inline {SIZE [0-9.]+ BY [0-9.]+} $text
} -result {{SIZE 0.48 BY 6.30}}

# FILL CELLS
test build-fill-class "a fill cell's LEF has the spacer class" -body {
    lassign [build hv_fill1 [file join $scratch fill] ""] status
    list $status [regexp -inline {CLASS [A-Z ]+;} [read_text [file join $scratch fill hv_fill1.lef]]]
} -result {0 {{CLASS CORE SPACER ;}}}

test build-default-class "a cell that names no class stays CORE" -body {
    lassign [build hv_tap [file join $scratch tap] ""] status
    list $status [regexp -inline {CLASS [A-Z ]+;} [read_text [file join $scratch tap hv_tap.lef]]]
} -result {0 {{CLASS CORE ;}}}

test build-fill-liberty "the Liberty group of hv_fill4 is physical only, with the area of its built LEF" -body {
    set out [file join $scratch hv_fill4.lib]
    exec [info nameofexecutable] [file join $root char char.tcl] tt_3p30V_25C hv_fill4 $out
    set text [read_text $out]
    list {*}[regexp -all -inline {area : [0-9.]+|is_physical_only : true|dont_use : true} $text] \
        [regexp {\mpin \(|timing \(} $text]
} -result {{area : 12.096} {is_physical_only : true} {dont_use : true} 0}

# VIA1 CUTS IN THE LEF
test build-lef-cuts "every Via1 cut of dom_or2_hold2's layout is a Via1 obstruction of its LEF" -body {
    lassign [build dom_or2_hold2 [file join $scratch cuts] ""] status
    set lef [read_text [file join $scratch cuts dom_or2_hold2.lef]]
    regexp {LAYER Via1 ;\n((?:\s+RECT[^\n]*\n)+)} $lef -> block
    set obstructions [lsort [regexp -all -inline {RECT [0-9. ]+;} $block]]
    set cuts [exec $env(PYTHON) -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
for shape in top.shapes(layout.layer(19, 0)).each():
    box = shape.dbox
    print(f"RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;")
} [file join $scratch cuts dom_or2_hold2.gds]]
    list $status [llength $obstructions] [expr {$obstructions eq [lsort [split $cuts \n]]}]
} -result {0 5 1}
