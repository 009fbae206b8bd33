# Start of every timing session: its settings, the corner's Liberty files and the database

proc need_environment {names} {
  foreach name $names {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
      error "$name is not set"
    }
  }
}

proc load_design {} {
  foreach library $::env(LARIX_LIBERTY) {
    read_liberty $library
  }
  read_db $::env(LARIX_ODB)
}

# what a command reports, as text
proc quiet_text {command} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $command} message]
  set text [sta::redirect_string_end]
  if {$failed} { error $message }
  return $text
}
