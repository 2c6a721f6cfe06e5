.end
