# Benchmark netlist from copies of one module

# Put a mark before every name in text: simple names, escaped names after
# their backslash, and nothing inside a number or a sized constant.
function mark_names(text,    out) {
    out = ""
    while (text != "") {
        if (match(text, /^\\[^ \t]+/)) {
            out = out "\\" mark substr(text, 2, RLENGTH - 1)
        } else if (match(text, /^[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+/) || match(text, /^[0-9]+/)) {
            out = out substr(text, 1, RLENGTH)
        } else if (match(text, /^[A-Za-z_][A-Za-z0-9_$]*/)) {
            out = out mark substr(text, 1, RLENGTH)
        } else {
            RLENGTH = 1
            out = out substr(text, 1, 1)
        }
        text = substr(text, RLENGTH + 1)
    }
    return out
}

function give_up(message) {
    print "make_bench: " FILENAME ":" FNR ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

BEGIN {
    mark = "\001"
    state = "before"
    body = ""
    port_count = 0
}

# skip comments, blank lines and attributes
state != "header" && /^[ \t]*(\/\*.*\*\/|\/\/.*|\(\*.*\*\))?[ \t]*$/ { next }

# collect the module header
state == "before" && $1 == "module" { state = "header"; header = "" }
state == "before" { give_up("expected a module, found '" $0 "'") }
state == "header" {
    header = header " " $0
    if (header !~ /;/)
        next
    if (!match(header, /\(.*\)/))
        give_up("no port list in the module header")
    port_list = substr(header, RSTART + 1, RLENGTH - 2)
    source_top = header
    sub(/^[ \t]*module[ \t]+/, "", source_top)
    sub(/[ \t(].*/, "", source_top)
    port_count = split(port_list, ports, ",")
    for (i = 1; i <= port_count; i++) {
        gsub(/^[ \t]+|[ \t]+$/, "", ports[i])
        if (ports[i] == "")
            give_up("empty name in the port list")
        ports[i] = mark_names(ports[i]) (ports[i] ~ /^\\/ ? " " : "")
    }
    state = "body"
    next
}

# copy the body with every name marked
state == "body" && $1 == "endmodule" { state = "after"; next }
state == "body" && $1 ~ /^(input|output|inout|wire)$/ {
    keyword = $1
    rest = $0
    sub(/^[ \t]*[a-z]+[ \t]+/, "", rest)
    body = body "  " keyword " " mark_names(rest) "\n"
    next
}
state == "body" && $1 == "assign" {
    rest = $0
    sub(/^[ \t]*assign[ \t]+/, "", rest)
    body = body "  assign " mark_names(rest) "\n"
    next
}
state == "body" && NF >= 3 && $NF == "(" && $1 ~ /^[A-Za-z_][A-Za-z0-9_$]*$/ {
    rest = $0
    sub(/^[ \t]*[^ \t]+[ \t]+/, "", rest)
    body = body "  " $1 " " mark_names(rest) "\n"
    next
}
state == "body" && $1 ~ /^\./ {
    if (!match($0, /\(.*\)/))
        give_up("expected a pin connection, found '" $0 "'")
    inside = substr($0, RSTART + 1, RLENGTH - 2)
    after = substr($0, RSTART + RLENGTH)
    pin = $0
    sub(/\(.*/, "", pin)
    gsub(/[ \t]/, "", pin)
    body = body "    " pin "(" mark_names(inside) ")" after "\n"
    next
}
state == "body" && $0 ~ /^[ \t]*\);[ \t]*$/ { body = body "  );\n"; next }
state == "body" { give_up("cannot read '" $0 "'") }
state == "after" { give_up("a second module or text after endmodule") }

END {
    if (failed)
        exit 1
    if (state != "after")
        give_up("the module has no endmodule")
    if (port_count == 0)
        give_up("the module has no ports")

    # write the header, one copy of the ports on a line
    print "/* " copies " copies of module " source_top " from " source ", copy k prefixed ck_ */"
    print ""
    print "module " top "("
    for (k = 0; k < copies; k++) {
        line = ""
        for (i = 1; i <= port_count; i++)
            line = line (i > 1 ? ", " : "  ") ports[i]
        gsub(mark, "c" k "_", line)
        print line (k < copies - 1 ? "," : "")
    }
    print ");"

    # write every copy with its own prefix
    for (k = 0; k < copies; k++) {
        text = body
        gsub(mark, "c" k "_", text)
        printf "%s", text
    }
    print "endmodule"
}
