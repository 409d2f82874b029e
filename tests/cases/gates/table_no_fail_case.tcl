# The same made-up table with the just-past case of label "high" left out:
# the table check must FAIL, naming it.
gate tiny -limit "x <= 1" -judges {{tiny *}} -labels {low high}
case tiny in -labels {low high} -verdict PASS -run {true}
case tiny past_low -labels {low} -verdict FAIL -run {true}
