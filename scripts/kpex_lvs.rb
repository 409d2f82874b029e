# KLayout-PEX's LVS deck (the connectivity its extraction reads) on several
# layouts in one KLayout process: starting KLayout costs 3.3 s of CPU here, the
# deck on a cell about 1.4 s. Run by scripts/kpex_caps.py --lvs, which passes
#   -rd deck=PATH  KLayout-PEX's deck      -rd list=PATH  lines "GDS REPORT NETLIST SCHEMATIC"
#   -rd params=K=V,K=V...  the deck's parameters, as KLayout-PEX passes them
# Each layout runs as `klayout -b -r DECK` would: the deck's `# %include`
# lines expanded, its exit on a schematic mismatch (the dummy schematic always
# differs; the extraction needs only the layout's nets) ends that layout only.
def expand(path)
  File.read(path).gsub(/^\s*#\s*%include\s+(\S+)\s*$/) { expand(File.join(File.dirname(path), $1)) }
end
# in a method of its own: the deck sees none of this script's local variables
def run_deck(text, deck, name)
  lvs = LVS::LVSEngine::new
  begin
    lvs._start("LVS: #{name}")
    lvs.instance_eval(text, deck)
  rescue SystemExit
  ensure
    lvs._finish
  end
end
kpex_text = expand($deck)
kpex_params = $params.split(",").map { |kv| kv.split("=", 2) }
File.readlines($list).each do |kpex_line|
  kpex_gds, kpex_report, kpex_netlist, kpex_schematic = kpex_line.split
  next unless kpex_gds
  kpex_params.each { |k, v| eval("$#{k} = v") }
  $input, $report, $target_netlist, $schematic = kpex_gds, kpex_report, kpex_netlist, kpex_schematic
  run_deck(kpex_text, $deck, kpex_gds)
  puts "kpex_lvs: #{kpex_gds} #{File.exist?(kpex_report) ? 'written' : 'NOT written'}"
end
