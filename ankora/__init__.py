# Ankora measurement package
