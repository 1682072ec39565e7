rpart a 0 1k
