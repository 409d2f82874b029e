# A made-up gate table for the table check's own cases: one gate with two
# labels, each with a just-inside and a just-past case (consistent: PASS).
gate tiny -limit "x <= 1" -judges {{tiny *}} -labels {low high}
case tiny in -labels {low high} -verdict PASS -run {true}
case tiny past_low -labels {low} -verdict FAIL -run {true}
case tiny past_high -labels {high} -verdict FAIL -run {true}
