# A made-up spec file: an entry naming section 13, which the specification (1-12) lacks.
namespace eval igdar {
    sdef resim_tol -sec 9 0.10 "one arc a cell re-simulates lies within 10 % of its Liberty table"
    sdef ci_limit_min -sec 13 60 "the full CI check ends within 60 minutes"
}
