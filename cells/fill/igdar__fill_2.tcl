# igdar__fill_2: 2 site(s) of the bare template.
namespace eval igdar::lay {
    template igdar__fill_2 2
    finish igdar__fill_2 CORE
}
