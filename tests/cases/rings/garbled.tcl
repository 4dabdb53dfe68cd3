# a pair with one unreadable rectangle, one whose device file is cut short before << end >>, one
# with an arrayed instance, one drawn in a technology of another name and one with text after its end
draw::device dev_n_case n
draw::row pair_n_case_d1 dev_n_case {dummy_left_1 a1 b1 b2 a2 dummy_right_1} p
draw::device dev_n_short n
draw::row pair_n_short_d1 dev_n_short {dummy_left_1 a1 b1 b2 a2 dummy_right_1} p
foreach cell {pair_n_arrayed_d1 pair_n_nokit_d1 pair_n_after_d1} {
    draw::row $cell dev_n_case {dummy_left_1 a1 b1 b2 a2 dummy_right_1} p
}
draw::write
draw::garble [file join $draw::folder pair_n_case_d1.mag] {^rect } {rect 119 119 x 201}
draw::garble [file join $draw::folder dev_n_short.mag] {^<< ndiffc >>} ""
draw::garble [file join $draw::folder pair_n_arrayed_d1.mag] {^use dev_n_case +a1$} "use dev_n_case  a1\narray 0 1 200 0 0 0"
draw::garble [file join $draw::folder pair_n_nokit_d1.mag] {^tech } "tech nokit"
draw::garble [file join $draw::folder pair_n_after_d1.mag] {^<< end >>$} "<< end >>\nrect 0 0 10 10"
