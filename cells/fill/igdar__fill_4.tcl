# igdar__fill_4: 4 site(s) of the bare template.
namespace eval igdar::lay {
    template igdar__fill_4 4
    finish igdar__fill_4 CORE
}
