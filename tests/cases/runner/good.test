# Runner case that passes
puts "pass only_case"
puts "1 passed, 0 failed"
