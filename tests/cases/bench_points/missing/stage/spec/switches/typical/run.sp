* switches
.end
