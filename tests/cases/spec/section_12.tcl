# The control for section_13 and no_section: every entry names a section the
# specification has (12 is its last).
namespace eval igdar {
    sdef resim_tol -sec 9 0.10 "one arc a cell re-simulates lies within 10 % of its Liberty table"
    sdef ci_limit_min -sec {9 12} 60 "the full CI check ends within 60 minutes"
}
