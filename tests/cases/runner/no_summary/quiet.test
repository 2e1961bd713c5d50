# ----------------------------------------------------------------------
# quiet.test   a suite that prints no summary, for tests/runner.test
# ----------------------------------------------------------------------

puts "nothing tested"
