tgate_ron
.end
