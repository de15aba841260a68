* nothing but comments
