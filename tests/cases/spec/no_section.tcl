# A made-up spec file: one entry names its section, one does not (must stop).
namespace eval igdar {
    sdef resim_tol -sec 9 0.10 "one arc a cell re-simulates lies within 10 % of its Liberty table"
    sdef ci_limit_min 60 "the full CI check ends within 60 minutes"
}
