# Stop unless a file holds its title row and 20 clean rows or more

undefine STATS_*
stats ARG1 using (valid(1) ? $1 : NaN):(valid(2) ? $2 : NaN) nooutput
if (!exists("STATS_records") || STATS_records < 20 || STATS_invalid != 1) {
    print "plots: ".ARG1." is not a table with a title row and 20 clean rows or more"
    exit status 1
}
