# igdar__fill_1: 1 site(s) of the bare template.
namespace eval igdar::lay {
    template igdar__fill_1 1
    finish igdar__fill_1 CORE
}
