# Runner case that stops before its closing line
puts "pass first_case"
exit 3
