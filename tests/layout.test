# The centroid check on real layouts: the built one, the one that the
# planted fault's patch gives, and two drawn with units moved
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set build [file join $::testing::root build [dict get $spec name]]

proc verdict {ext first second} {
    set result [::hakdropsizer::centroid::check_file $ext $first $second]
    list [dict get $result passed] [dict get $result why]
}

# Lay out with other slots in a folder of its own and extract it flat
proc moved {name slots} {
    set folder [::testing::scratch $name]
    ::hakdropsizer::views::layout $::spec $::kit $slots $folder
    ::hakdropsizer::views::extract_flat $::spec $::kit $folder
}

test layout-clean "the built layout passes the centroid check, with the devices given in both orders" -body {
    set ext [::hakdropsizer::views::extract_flat $spec $kit]
    list [lindex [verdict $ext inp inn] 0] [lindex [verdict $ext inn inp] 0]
} -result {1 1}

test layout-patch "the layout of the planted fault's patch fails the centroid check" -body {
    set copy [::testing::scratch layout-patch]
    foreach part {bin lib kits specs} {
        file copy [file join $::testing::root $part] [file join $copy $part]
    }
    file mkdir [file join $copy build [dict get $spec name]]
    file copy [file join $build sizing.tcl] [file join $copy build [dict get $spec name] sizing.tcl]
    exec patch -d $copy -p1 -i [file join $::testing::root tests faults centroid_pair_moved.patch]
    exec tclsh [file join $copy bin hakdropsizer] layout --only comparator
    list [catch {exec tclsh [file join $copy bin hakdropsizer] centroid} message] $message
} -match glob -result {1 {*centroid check FAILED on *: the input units are not adjacent at one pitch*}}

test layout-one-pitch "a layout with one unit moved by one pitch fails, in both orders" -body {
    set ext [moved layout-one-pitch {XDL 0 XA1 1 XB1 2 XB2 3 XA2 5 XDR 6}]
    list [lindex [verdict $ext inp inn] 0] [lindex [verdict $ext inn inp] 0]
} -result {0 0}

test layout-swapped "a layout with a swapped pair (A B A B) fails, in both orders" -body {
    set ext [moved layout-swapped {XDL 0 XA1 1 XB1 2 XA2 3 XB2 4 XDR 5}]
    list [verdict $ext inp inn] [verdict $ext inn inp]
} -result {{0 {the input units run ABAB, not ABBA as drawn}} {0 {the input units run BABA, not ABBA as drawn}}}

test layout-other-sizing "a layout of a smaller sizing keeps the quad, with the devices given in both orders" -body {
    set folder [::testing::scratch layout-other-sizing]
    set size [::hakdropsizer::target::read_dict [file join $::testing::root tests cases comparator_sizing.tcl] sizing]
    set cell [::hakdropsizer::circuit::comparator $kit $size]
    set script [::testing::write [file join $folder dldo_comparator_layout.tcl] \
        [::hakdropsizer::layout::comparator_script $kit $cell $size $::hakdropsizer::views::slots $folder]]
    ::hakdropsizer::layout_cells::run_magic $kit $script $folder dldo_comparator
    set ext [::hakdropsizer::views::extract_flat $spec $kit $folder]
    list [verdict $ext inp inn] [lindex [verdict $ext inn inp] 0]
} -match glob -result {{1 {quad ABBA at pitch * with dummies at both ends, centroids equal}} 1}
