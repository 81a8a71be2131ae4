# Worst slack over the corners

$1 ~ /^(setup|hold)$/ && NF == 2 && $2 ~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ {
    if (!($1 in worst) || $2 + 0 < worst[$1])
        worst[$1] = $2 + 0
    count[$1]++
    next
}

{
    print "worst_slack: unread line in " FILENAME ": " $0 > "/dev/stderr"
    failed = 1
}

END {
    if (failed || count["setup"] != 2 || count["hold"] != 2) {
        print "worst_slack: expected a setup and a hold slack from each of two corners" > "/dev/stderr"
        exit 1
    }
    printf "setup_slack_ns = %.3f\nhold_slack_ns = %.3f\n", worst["setup"], worst["hold"]
}
