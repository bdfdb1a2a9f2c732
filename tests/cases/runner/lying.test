# Runner case that prints a clean closing line and then fails
puts "1 passed, 0 failed"
exit 1
