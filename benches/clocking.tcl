foreach n [array names ::env SIGNOFF*] { puts "$n=$::env($n)" }
