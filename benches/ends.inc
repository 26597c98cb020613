* Worse of the errors at the first and last common mode, from the variables lowend and highend,
* left in the vector errors_ends
let errors_ends = $lowend
if $highend gt $lowend
  let errors_ends = $highend
end
