# Before the clock tree: the gates that pl_ctrl.sdc keeps are released
foreach inst [[ord::get_db_block] getInsts] {
    if {[$inst isDoNotTouch]} { $inst setDoNotTouch 0 }
}
