source [file join [file dirname [info script]] cases support.tcl]

test table-1.1 {header and rows, v(name) columns found by bare name} -body {
    set path [support::write_table table.txt {time v(vin) vout} {{0 1 2} {1 -3.5e-3 4}}]
    set table [meas::read_table $path]
    list [meas::row_count $table] [meas::column $table vin] [meas::column $table VOUT]
} -result {2 {1.0 -0.0035} {2.0 4.0}}

test table-1.2 {blank lines and trailing spaces are skipped} -body {
    set path [support::write_file table.txt "time x  \n\n 0 1  \n 1 2\n\n"]
    meas::column [meas::read_table $path] x
} -result {1.0 2.0}

test table-2.1 {missing file fails} -body {
    support::failure {meas::read_table [support::path no_such_file.txt]}
} -match glob -result {cannot read *}

test table-2.2 {empty file fails} -body {
    support::failure {meas::read_table [support::write_file table.txt ""]}
} -match glob -result {*is empty}

test table-2.3 {blank-only file fails} -body {
    support::failure {meas::read_table [support::write_file table.txt "  \n\n"]}
} -match glob -result {*is empty}

test table-2.4 {header alone fails} -body {
    support::failure {meas::read_table [support::write_file table.txt "time vin vout\n"]}
} -match glob -result {*no data rows}

test table-2.5 {file without a header fails} -body {
    support::failure {meas::read_table [support::write_file table.txt "0 1 2\n1 2 3\n"]}
} -match glob -result {*no header line*}

test table-2.6 {short row fails} -body {
    support::failure {meas::read_table [support::write_file table.txt "time a b\n0 1 2\n1 2\n"]}
} -match glob -result {*line 3 has 2 fields, the header has 3}

test table-2.7 {nan fails} -body {
    support::failure {meas::read_table [support::write_file table.txt "time a\n0 1\n1 nan\n"]}
} -match glob -result {*line 3 is not a number: 'nan'}

test table-2.8 {-nan, inf and text fail} -body {
    lmap field {-nan inf -Inf error 1.0.0 0x10 1e5x} {
        set message [support::failure {
            meas::read_table [support::write_file table.txt "time a\n0 $field\n"]
        }]
        string match "*is not a number: '$field'" $message
    }
} -result {1 1 1 1 1 1 1}

test table-2.9 {overflowing number fails} -body {
    support::failure {meas::read_table [support::write_file table.txt "time a\n0 1e999\n"]}
} -match glob -result {*out of range*}

test table-3.1 {missing column fails} -body {
    set table [meas::read_table [support::write_file table.txt "time vin\n0 1\n"]]
    support::failure {meas::column $table vout}
} -match glob -result {*has no column vout*}

test table-3.2 {a column given twice fails} -body {
    set table [meas::read_table [support::write_file table.txt "time t t\n0 1 2\n"]]
    support::failure {meas::column $table t}
} -match glob -result {*more than once}

test table-3.3 {leading zeros are decimal} -body {
    meas::number 010
} -result 10.0

test table-4.1 {first rows keeps exactly the count asked for} -body {
    set table [meas::read_table [support::write_file table.txt "t\n1\n2\n3\n"]]
    list [meas::column [meas::first_rows $table 2] t] \
         [support::failure {meas::first_rows $table 4}]
} -match glob -result {{1.0 2.0} {*has 3 rows, 4 needed}}

test figure-1.1 {a non-finite figure fails} -body {
    support::failure {meas::figure x Inf}
} -match glob -result {x is not a finite number*}

cleanupTests
