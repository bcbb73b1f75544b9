proc ::characterise::write_report {context results} {
    return 0
}
