# Filsa layout generators
